#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py     trim code from one VOUT reading
# ------------------------------------------------------------------------------
"""One-point trim of the ldo: the trim code k from one VOUT measurement taken at code 0.

    python3 trim/trim.py FILE

FILE holds a line `vout_v = <number>` (the form the benches print; other lines are ignored).
Prints k (-16..+15) as a decimal integer and exits 0, or exits 1 with a message on stderr.

A straight line that approximates the codes of the divider fbdiv:
VOUT(k) = VOUT0 (1 + A (k + 1/2)) / (1 + A / 2), A = 0.0026 a step, VOUT0 being VOUT at k = 0.
The code is the k nearest the target on that line, clamped to -16..+15. The divider's codes
follow VOUT0 x 384 / (384 - k), so for some readings this is the neighbour of the code nearest
the target. TRIM4..TRIM0 take the 5-bit two's complement of k (bits()).
"""
import math
import re
import sys

STEP = 0.0026  # relative VOUT step of one trim code
KMIN, KMAX = -16, 15
VMIN, VMAX = 0.5, 2.0  # a VOUT reading outside this is no measurement of a 1.2 V regulator
LINE = re.compile(r"^\s*vout_v\s*=\s*(\S+)\s*$")


def code_for(vout0_v: float, target_v: float = 1.2) -> int:
    """The code nearest target_v on the straight line that approximates the divider's codes,
    given VOUT0 measured at code 0."""
    if not (vout0_v > 0 and target_v > 0):
        raise ValueError("voltages must be positive")
    k = (target_v / vout0_v * (1 + STEP / 2) - 1) / STEP - 0.5  # VOUT(k) = target_v, k real
    return max(KMIN, min(KMAX, math.floor(k + 0.5)))


def bits(k: int) -> str:
    """TRIM4..TRIM0 for code k: 5-bit two's complement, e.g. -1 -> '11111'."""
    if not KMIN <= k <= KMAX:
        raise ValueError(f"code {k} is outside {KMIN}..{KMAX}")
    return format(k & 0b11111, "05b")


def read_vout(path: str) -> float:
    """The one value of `vout_v = ...` in the file."""
    try:
        with open(path) as handle:
            found = {match[1] for match in map(LINE.match, handle) if match}
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    if not found:
        raise ValueError(f"{path} has no line 'vout_v = <number>'")
    try:
        values = {float(text) for text in found}
    except ValueError:
        raise ValueError(f"{path}: vout_v is not a number: {', '.join(sorted(found))}") from None
    if len(values) > 1:
        raise ValueError(f"{path} gives vout_v {len(values)} different values")
    value = values.pop()
    if not (math.isfinite(value) and VMIN <= value <= VMAX):
        raise ValueError(f"{path}: vout_v = {value} V is outside {VMIN}..{VMAX} V")
    return value


def main(argv):
    if len(argv) != 2:
        print("usage: trim.py FILE", file=sys.stderr)
        return 2
    try:
        print(code_for(read_vout(argv[1])))
    except ValueError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
