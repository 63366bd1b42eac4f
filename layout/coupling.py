# -----------------------------------------------------------------------------
# coupling.py   wiring coupling of ea's matched pairs
# -----------------------------------------------------------------------------

import sys

PAIRS = [("INA", "INB"), ("DA", "DB"), ("DC", "DD"), ("SPA", "SPB"), ("SNA", "SNB"),
         ("VFB", "VREFR"), ("DMA", "DMB")]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    word = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if word.endswith(suffix) and word[:-len(suffix)]:
            try:
                return float(word[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise NetlistError(f"no value in '{text}'") from None


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read(text, cell=None):
    """Returns ({(net, net): farads}, {nets}) of the subcircuit, upper-case net names."""
    inside = False
    found = False
    nets = set()
    caps = {}
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside .subckt")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            inside = cell is None or words[1].lower() == cell.lower()
            found = found or inside
            if inside:
                nets.update(word.upper() for word in words[2:])
            continue
        if head == ".ends":
            if inside and cell is None:
                break
            inside = False
            continue
        if not inside:
            continue
        kind = head[0]
        if kind == "c":
            if len(words) != 4:
                raise NetlistError(f"line {number}: capacitor needs two nets and a value: {line}")
            first, second = words[1].upper(), words[2].upper()
            farads = value(words[3])
            if farads < 0:
                raise NetlistError(f"line {number}: negative capacitance: {line}")
            nets.update((first, second))
            if first != second:
                key = tuple(sorted((first, second)))
                caps[key] = caps.get(key, 0.0) + farads
        elif kind in "xmr":
            if len(words) < 4:
                raise NetlistError(f"line {number}: too few fields: {line}")
            ends = [w for w in words[1:] if "=" not in w]
            nets.update(word.upper() for word in ends[:-1])
        elif kind == "d":
            if len(words) < 4:
                raise NetlistError(f"line {number}: too few fields: {line}")
            nets.update(word.upper() for word in words[1:3])
        else:
            raise NetlistError(f"line {number}: unknown element: {line}")
    if not found:
        raise NetlistError(f"no subcircuit {cell}" if cell else "no subcircuit")
    if inside and cell is not None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    if not caps:
        raise NetlistError("no coupling capacitor in the subcircuit")
    return caps, nets


def coupling(caps, net, other):
    return caps.get(tuple(sorted((net, other))), 0.0)


# asymmetry: the largest |C(a,x) - C(b,x)| over the other nets x, with x
def pair_record(caps, nets, first, second):
    for net in (first, second):
        if net not in nets:
            raise NetlistError(f"net {net} is not in the netlist")
    others = sorted((nets - {first, second}) - {"0"})
    rows = []
    for other in others:
        a = coupling(caps, first, other)
        b = coupling(caps, second, other)
        if a or b:
            rows.append((other, a, b, abs(a - b)))
    rows.sort(key=lambda row: (-row[3], row[0]))
    worst = rows[0] if rows else ("-", 0.0, 0.0, 0.0)
    return {"pair": (first, second), "between": coupling(caps, first, second),
            "rows": rows, "worst": worst}


def report(records):
    lines = []
    for record in records:
        first, second = record["pair"]
        lines.append(f"pair {first}/{second}: C({first},{second}) "
                     f"{record['between'] * 1e15:.2f} fF")
        lines.append(f"  {'net':<8}{'C(' + first + ',x)':>13}{'C(' + second + ',x)':>13}"
                     f"{'diff':>9}  fF")
        for other, a, b, diff in record["rows"]:
            lines.append(f"  {other:<8}{a * 1e15:13.2f}{b * 1e15:13.2f}{diff * 1e15:9.2f}")
        other, _, _, diff = record["worst"]
        lines.append(f"  asymmetry {diff * 1e15:.2f} fF ({other})")
    lines.append("")
    lines.append(f"{'pair':<12}{'between fF':>11}{'asymmetry fF':>14}  net")
    for record in records:
        name = "/".join(record["pair"])
        other, _, _, diff = record["worst"]
        lines.append(f"{name:<12}{record['between'] * 1e15:11.2f}{diff * 1e15:14.2f}  {other}")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: coupling.py NETLIST.spice [CELL]")
    path = argv[1]
    cell = argv[2] if len(argv) == 3 else None
    try:
        with open(path) as handle:
            text = handle.read()
        caps, nets = read(text, cell)
        records = [pair_record(caps, nets, first, second) for first, second in PAIRS]
    except (OSError, NetlistError) as error:
        sys.exit(f"coupling: {path}: {error}")
    print(report(records))


if __name__ == "__main__":
    main(sys.argv)
