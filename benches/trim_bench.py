#!/usr/bin/env python3
"""trim: the one-point production trim on the whole regulator, as the tester runs it.

1. Calibration: 27 C, VIN 3.3 V, 1 mA, code 0, chopper running; VOUT averaged over whole
   chopping periods. Every run starts from VIN = 0 (VIN ramps in 2 us, CLK held low until
   30 us, as in benches/reg.sp), since the operating point at VIN does not converge everywhere.
   As on the tester, one die is trimmed once: the points of one corner and mismatch sample
   share one calibration (see calibrate()).
2. trim/trim.py turns that one VOUT into a code.
3. At this point's VIN and temperature, with the same process and seed (so the same mismatch
   draw): code 0 and then the trimmed code, each run at 0 mA and stepped to 10 mA.
   error_pct is the worst |VOUT - 1.2 V| / 1.2 V of the trimmed code over both loads;
   untrimmed_error_pct the same at code 0.

Run by signoff as a command bench: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own
decks, works in $SIGNOFF_DIR and exits non-zero when a simulation or a measurement fails.

Time step: every transient caps its step at 5 ns (tmax). With the default cap (the 1 ns print
step) a run took 2.4 times as long; at 5 ns the chopped VOUT moved by 4 uV (reg at tt,
docs/design-notes.md); a 10 ns cap stopped at 1 us into the VIN ramp (time step too small).
"""
import fcntl
import hashlib
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "trim"))
import trim  # noqa: E402  (trim/trim.py, the product's trim procedure)

TARGET_V = 1.2
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")

CAL = """\
.param vin0=0 vin1=3.3 tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=30u il0=1m il1=1m tl1=1 tl2=2 k=0 tps=1 tpe=2
.include {root}/cells/ldo.spice
.include {root}/benches/fixture.inc
.control
set num_threads=1
save v(vout)
tran 1n 32u 0 5n
meas tran vcal avg v(vout) from=31u to=32u
echo "vout_v = $&vcal"
.endc
.end
"""

POINT = """\
.param vin0=0 vin1={{vdd}} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=30u il0=0 il1=10m tl1=32u tl2=1 k={code} tps=31.53u tpe=38.99u
.include {root}/cells/ldo.spice
.include {root}/benches/fixture.inc
.control
set num_threads=1
save v(vout)
* clock from 30 us; 0 mA read over 20 whole periods, 30.5-31.5 us. The clock then pauses from
* 31.53 to 38.99 us (CLK low, chopper frozen), while the load steps 0 -> 10 mA at 32-33 us and
* the loop settles (at slow_cold, 125 C, VIN 1.6 V VOUT was still 33 mV low 1 us after the
* edge and within 0.1 mV of its final value 4 us after it); the clock restarts at 39 us and
* 10 mA is read over 20 whole periods from 40 us. (A step down would leave VOUT high for long,
* since only the bleed and the divider discharge it: so 0 mA comes first.)
tran 1n 41u 0 5n
meas tran v0 avg v(vout) from=30.5u to=31.5u
meas tran v10 avg v(vout) from=40u to=41u
echo "vout_0ma_v = $&v0"
echo "vout_10ma_v = $&v10"
.endc
.end
"""


def figures(text):
    """The 'name = number' lines that a deck printed, as a dict; a repeated name with two
    different values, or a value that is not a number, is an error."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        name, value = m.group(1), float(m.group(2))
        if name in out and out[name] != value:
            raise ValueError(f"{name} printed twice with different values")
        out[name] = value
    return out


def error_pct(volts, target=TARGET_V):
    """Worst relative error of the given output voltages against the target, in percent."""
    if not volts:
        raise ValueError("no voltage to judge")
    return max(abs(v - target) / target * 100.0 for v in volts)


def header(temp=None, vdd=None):
    """The signoff header of this run; with temp (vdd), the same with its temperature (its
    .param vdd) replaced."""
    text = open(os.environ["SIGNOFF_HEADER"]).read()
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if n != 1:
            raise RuntimeError("header has no single .temp line")
    if vdd is not None:
        text, n = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if n != 1:
            raise RuntimeError("header has no single .param vdd line")
    return text


def deck_text(name, head, body):
    """One whole deck: title, header, the cells' netlist, the bench's body."""
    return (f"* trim bench: {name}\n" + head
            + f".include {os.environ['SIGNOFF_NETLIST']}\n" + body)


def run(name, body, temp=None, vdd=None):
    """Write one deck in $SIGNOFF_DIR, run ngspice on it, return its figures."""
    work = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as f:
        f.write(deck_text(name, header(temp, vdd), body))
    log = os.path.join(work, name + ".log")
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if rc != 0 or re.search(r"(?mi)^error|simulation interrupted|timestep too small", text):
        raise RuntimeError(f"ngspice failed on {deck} (see {log})")
    return figures(text)


def calibration_key(head, body):
    """What makes two calibrations the same run: the header at 27 C and 3.3 V (process,
    corner models, mismatch seed, options; its comment lines, which name the point, left
    out), the bench's body, and the cells' netlist itself (its folder differs by point)."""
    h = hashlib.sha256()
    kept = [line for line in head.splitlines() if not line.lstrip().startswith("*")]
    h.update("\n".join(kept).encode())
    h.update(b"\0" + body.encode() + b"\0")
    with open(os.environ["SIGNOFF_NETLIST"], "rb") as f:
        h.update(f.read())
    return h.hexdigest()[:24]


def calibrate():
    """VOUT at the calibration point, shared by the points of one sign-off run that have the
    same calibration deck: the first command to arrive runs it (in its own $SIGNOFF_DIR) and
    leaves the figure beside the other points' folders, which signoff empties at the start of
    every run; the others wait on a lock and read it. A failed calibration leaves nothing, and
    the next command runs it again."""
    body = CAL.format(root=ROOT)
    head = header(temp=27, vdd=3.3)
    shared = os.path.join(os.path.dirname(os.path.abspath(os.environ["SIGNOFF_DIR"])),
                          "trim-calibrations")
    os.makedirs(shared, exist_ok=True)
    key = calibration_key(head, body)
    result = os.path.join(shared, key + ".txt")
    with open(os.path.join(shared, key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(result):
            text = open(result).read()
            print(f"# calibration {key} read from {result}")
            return figures(text)
        cal = run("calibrate", body, temp=27, vdd=3.3)
        if "vout_v" not in cal:
            raise RuntimeError("calibration printed no vout_v")
        tmp = result + ".tmp"
        with open(tmp, "w") as f:
            f.write(f"vout_v = {cal['vout_v']!r}\n")
        os.replace(tmp, result)
        print(f"# calibration {key} run in {os.environ['SIGNOFF_DIR']}")
        return cal


def main():
    cal = calibrate()
    if "vout_v" not in cal:
        raise RuntimeError("calibration printed no vout_v")
    code = trim.code_for(cal["vout_v"], TARGET_V)
    untrimmed = run("code0", POINT.format(root=ROOT, code=0))
    trimmed = run("trimmed", POINT.format(root=ROOT, code=code))
    for f in (untrimmed, trimmed):
        if "vout_0ma_v" not in f or "vout_10ma_v" not in f:
            raise RuntimeError("a point run printed no output voltage")
    print(f"cal_vout_v = {cal['vout_v']:.6f}")
    print(f"trim_code = {code}")
    print(f"code0_0ma_v = {untrimmed['vout_0ma_v']:.6f}")
    print(f"code0_10ma_v = {untrimmed['vout_10ma_v']:.6f}")
    print(f"trimmed_0ma_v = {trimmed['vout_0ma_v']:.6f}")
    print(f"trimmed_10ma_v = {trimmed['vout_10ma_v']:.6f}")
    print(f"error_pct = {error_pct([trimmed['vout_0ma_v'], trimmed['vout_10ma_v']]):.4f}")
    print("untrimmed_error_pct = "
          f"{error_pct([untrimmed['vout_0ma_v'], untrimmed['vout_10ma_v']]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failure is a failed run, never a figure
        print(f"trim bench: {exc}", file=sys.stderr)
        sys.exit(1)
