#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_bench.py  one-point trim command bench
# ------------------------------------------------------------------------------
"""trim: the one-point production trim on the whole regulator, as the tester runs it.

1. Calibration: 27 C, VIN 3.3 V, 1 mA, code 0, chopper running; VOUT averaged over whole
   chopping periods. Every run starts from VIN = 0 (VIN ramps in 2 us, CLK held low until
   12 us), since the operating point at VIN does not converge everywhere. The 1 mA comes on
   over 5.1-6.1 us, 3 us after the ramp (benches/fixture.inc). Each command runs its own
   calibration: no run reads a figure that another run wrote.
2. trim/trim.py turns that one VOUT into a code.
3. At this point's VIN and temperature, with the same process and seed (so the same mismatch
   draw), one transient reads code 0 and the trimmed code at 0 mA and at 10 mA.
   error_pct is the worst |VOUT - 1.2 V| / 1.2 V of the trimmed code over both loads;
   untrimmed_error_pct the same at code 0. When the trimmed code is 0 itself, the run reads
   code 0 once at each load (two clock bursts instead of four) and each reading stands for
   both: the four-burst runs of code 0 read the same code twice in one run, and the two agreed
   within 0.01 mV at both loads in all 18 runs of 2026-12-25 03:30-03:54 (below).

Settling (records/records.toml, bench settle; doc/design_notes.rst): with CLK held low and no
load, VOUT settles from the VIN ramp to within 2 uV in 5 us at tt, at ss, -40 C, 1.6 V and at
ff, 125 C, 3.6 V, and at 1 mA within 30 uV in 10 us at ss, -40 C, 1.6 V: the clock starts at
10 us in the point run (no load) and at 12 us in the calibration (1 mA, 27 C, 3.3 V). A chopped
reading averages 5 whole periods from 0.75 us after a clock burst starts; at those three points
it lay 0.06-0.14 mV (at most 0.012 %) below the average over 1.0-1.5 us at no load, and within
0.02 mV at 10 mA. In mismatch samples, whose frozen offset is larger, the readings moved by up
to 0.7 mV (0.06 %) against the longer windows (doc/design_notes.rst), against the 1 % of
output_error. A chopped microsecond costs 25 to 30 frozen ones, so the chopped windows are
short.

Run by signoff as a command bench: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own
decks, works in $SIGNOFF_DIR and exits non-zero when a simulation or a measurement fails.

Time step: every transient caps its step at 5 ns (tmax). With the default cap (the 1 ns print
step) a run took 2.4 times as long; at 5 ns the chopped VOUT moved by 4 uV (reg at tt,
doc/design_notes.rst); a 10 ns cap stopped at 1 us into the VIN ramp (time step too small).
Solver: KLU (.option klu), transient only: the point run at ff, 125 C, 3.6 V took 213 s against
245 s with the default solver and printed the same four readings to 7 digits (2026-12-23
22:02-22:07); the kit's .spiceinit leaves KLU off, since it does not yet work for every
simulation (it breaks .noise here), so only transient decks set it.

Integration: trapezoidal (method=trap; the sign-off's header sets gear). On the same trim
command at tt 125 C 1.6 V, ss -40 C 1.6 V and ff 125 C 3.6 V, each with its five mismatch
samples (signoff sim, 2026-12-25 03:30-03:54), the 18 runs' readings moved by at most 0.18 mV
(0.015 %) against gear, and gear stopped in the point run of sample 1 at ff 125 C 3.6 V (time
step too small at 14.25 us, a clock edge of the second burst), where trap ran through. The
point run at tt 125 C 1.6 V took 154 CPU-s against 215 with gear (03:55-04:00); a chopped
microsecond takes about 28 % fewer time steps, most of them rejected ones at the clock edges
(doc/design_notes.rst, CI time: trapezoidal integration).
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "trim"))
import trim  # noqa: E402  (trim/trim.py, the product's trim procedure)

TARGET_V = 1.2
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")

# The solver, integration and saved vector of every deck here (see Solver and Integration above)
RUN = """\
.option klu method=trap
.control
set num_threads=1
save v(vout)
"""

CAL = """\
.param vin0=0 vin1=3.3 tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=12u il0=1m il1=1m tl1=1 tl2=2 k=0 tps=1 tpe=2
.include {root}/cells/ldo.spice
.include {root}/benches/fixture.inc
{run}tran 1n 13u 0 5n
meas tran vcal avg v(vout) from=12.75u to=13u
echo "vout_v = $&vcal"
.endc
.end
"""

POINT = """\
.param vin0=0 vin1={{vdd}} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=10u il0=0 il1=10m tl1=15.5u tl2=1 k=0 tps=1 tpe=2
.include {root}/cells/ldo.spice
.include {root}/benches/fixture.inc
.param k2={code} tk1=11.1u tk2=23.6u ncl=21 tb1=14u nb1=21 tb2=22.5u nb2=21 tb3=26.5u nb3=20
{run}* Four readings, each over the last 5 of a burst's whole periods, 0.75 us after the burst
* starts (bursts of 21 periods from 10, 14, 22.5 and 26.5 us; the last, cut by the run's end at
* 27.5 us, has 20). Between the bursts CLK stays low (chopper frozen in phase 2) while the code
* or the load changes and the loop settles: code 0 at 0 mA, the trimmed code at 0 mA (code
* changed at 11.1 us, 2.9 us frozen), the trimmed code at 10 mA (load edge 15.5-16.5 us, 6 us
* of settling as in step), code 0 at 10 mA (code changed at 23.6 us, 2.9 us frozen). 0 mA comes
* first, since after a step down only the bleed and the divider discharge VOUT.
tran 1n 27.5u 0 5n
meas tran v00 avg v(vout) from=10.75u to=11u
meas tran vk0 avg v(vout) from=14.75u to=15u
meas tran vk10 avg v(vout) from=23.25u to=23.5u
meas tran v010 avg v(vout) from=27.25u to=27.5u
echo "code0_0ma_v = $&v00"
echo "trimmed_0ma_v = $&vk0"
echo "trimmed_10ma_v = $&vk10"
echo "code0_10ma_v = $&v010"
.endc
.end
"""


# The trimmed code is code 0: the same two loads, each read once, with the four-burst run's
# timing (0.75 us into a burst, 6 us of frozen settling after the load edge).
POINT_CODE0 = """\
.param vin0=0 vin1={{vdd}} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=10u il0=0 il1=10m tl1=11.5u tl2=1 k=0 tps=1 tpe=2
.include {root}/cells/ldo.spice
.include {root}/benches/fixture.inc
.param ncl=21 tb1=18.5u nb1=20
{run}* Two readings, each over the last 5 of a burst's whole periods, 0.75 us after the burst starts
* (21 periods from 10 us; from 18.5 us, cut by the run's end at 19.5 us, 20): code 0 at 0 mA,
* then at 10 mA (load edge 11.5-12.5 us, 6 us of frozen settling as in the four-burst run).
* Code 0 is the trimmed code and the untrimmed one, so each reading is printed for both.
tran 1n 19.5u 0 5n
meas tran v0 avg v(vout) from=10.75u to=11u
meas tran v10 avg v(vout) from=19.25u to=19.5u
echo "code0_0ma_v = $&v0"
echo "trimmed_0ma_v = $&v0"
echo "trimmed_10ma_v = $&v10"
echo "code0_10ma_v = $&v10"
.endc
.end
"""


def point_deck(code):
    """The point run's body for a trimmed code: two bursts for code 0, else four."""
    if code == 0:
        return POINT_CODE0.format(root=ROOT, run=RUN)
    return POINT.format(root=ROOT, code=code, run=RUN)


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


def calibrate():
    """VOUT at the calibration point (27 C, VIN 3.3 V, 1 mA, code 0), run by this command."""
    cal = run("calibrate", CAL.format(root=ROOT, run=RUN), temp=27, vdd=3.3)
    if "vout_v" not in cal:
        raise RuntimeError("calibration printed no vout_v")
    return cal


POINT_FIGURES = ("code0_0ma_v", "trimmed_0ma_v", "trimmed_10ma_v", "code0_10ma_v")


def main():
    cal = calibrate()
    code = trim.code_for(cal["vout_v"], TARGET_V)
    point = run("point", point_deck(code))
    missing = [name for name in POINT_FIGURES if name not in point]
    if missing:
        raise RuntimeError("the point run printed no " + ", ".join(missing))
    print(f"cal_vout_v = {cal['vout_v']:.6f}")
    print(f"trim_code = {code}")
    for name in POINT_FIGURES:
        print(f"{name} = {point[name]:.6f}")
    print(f"error_pct = {error_pct([point['trimmed_0ma_v'], point['trimmed_10ma_v']]):.4f}")
    print("untrimmed_error_pct = "
          f"{error_pct([point['code0_0ma_v'], point['code0_10ma_v']]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failure is a failed run, never a figure
        print(f"trim bench: {exc}", file=sys.stderr)
        sys.exit(1)
