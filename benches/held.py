#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# held.py: small-signal benches with the chopper held
# ----------------------------------------------------------------------------------------------
"""Benches stab, psrr, noise and the ea record, each in both held phases and at its loads.

The operating point with the clock held does not converge from gmin or source stepping at
slow_cold, so every case starts from a settled transient instead. One transient serves each
phase: VIN ramps from 0 with CLK low (phase 2) and no load, CLK is then set (high for phase 1),
and the load steps up through the bench's loads. At each load the node voltages are written
(wrnodev) and become .nodeset lines of a second deck, which runs op and the bench's analysis.
A current load is never on while VIN ramps, because the ideal sink pulls VOUT below ground.

Usage: held.py stab|psrr|noise|ea, as a signoff command bench ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR). Any failed simulation or missing figure exits non-zero.
"""
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import spice_run  # noqa: E402

# ------------------------------------------------------------------------------------------------
# settle timing (s)
# ------------------------------------------------------------------------------------------------
# VIN ramps over 0.1-2.1 us. An operating point started from nodes written at 4 us (slow_cold,
# no load) gave the same PM to 5 digits as one from 25 us; nodesets need not be settled to the
# last mV. At slow_cold with VIN 3.6 V VOUT was still 32 mV low at 6 us and settled at 8 us.
T_START = 8e-6
T_PHASE = 1e-6
T_EDGE = 1e-6
T_LOAD = 3e-6
# The operating point must land where the transient settled: a wrong solution (the bias in its
# zero-current state, or VOUT far off) fails the run.
VOUT_MATCH = 0.02

PHASES = (1, 2)

# ------------------------------------------------------------------------------------------------
# settle chain
# ------------------------------------------------------------------------------------------------
# Each step of the chain is its own ngspice run. Its operating point holds the circuit's nodes
# at the voltages that the run before it wrote (.ic), and the transient goes on from there.
# A single transient stopped at each write (stop when time, wrnodev, resume) could not resume at
# slow_cold with VIN 3.6 V (time step too small, also off every breakpoint). With uic the .ic
# lines did not hold (VOUT jumped to 3.4 V), and .ic on the fixture's source nodes would fight
# their sources, so only the circuit's own nodes are held.
DUT_NODES = ("xdut.", "vout", "vsns")

START = """\
.param vin0=0 vin1={{vdd}} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=0 tck=1 il0=0 il1=0 tl1=1 tl2=2 k=0 tps=1 tpe=2
.include {root}/cells/ldo.spice
.include {root}/benches/fixture.inc
.control
set num_threads=1
save v(vout)
tran 10n {tend} 0 10n
wrnodev {nodes}
.endc
.end
"""

STEP = """\
.param vin0={{vdd}} vin1={{vdd}} tv0=1 tv1=2 acvin=0 acinj=0
.param cklo={clk} ckhi={clk} tck=1 il0=0 il1=0 tl1=1 tl2=2 k=0 tps=1 tpe=2
.include {root}/cells/ldo.spice
.include {fixture}
ILOAD vout 0 PWL(0 {load0} {edge} {load1})
.include {start}
.control
set num_threads=1
save v(vout)
tran 10n {tend} 0 10n
wrnodev {nodes}
.endc
.end
"""


def chain(loads):
    """The runs of the chain in order, (name, from, phase, load before, load after, length)
    with from None for the run from VIN = 0, and {(phase, load): the run whose written state
    serves that case}. Phase 1 is set with the first load step, or alone at no load."""
    runs = [("start", None, 2, 0.0, 0.0, T_START)]
    states = {}
    for phase in PHASES:
        state, last = "start", 0.0
        for load in loads:
            if load != last or (phase == 1 and state == "start"):
                name = f"p{phase}_{load * 1e3:g}ma".replace(".", "p")
                runs.append((name, state, phase, last, load,
                             T_LOAD if load != last else T_PHASE))
                state, last = name, load
            states[(phase, load)] = state
    return runs, states


def settle(bench, loads, head):
    """Run the chain; {(phase, load): node voltages}."""
    work = os.environ["SIGNOFF_DIR"]
    fixture = os.path.join(work, "fixture.inc")
    written = {}
    runs, states = chain(loads)
    for name, start, phase, load0, load1, length in runs:
        nodes = f"{bench}_{name}.ic"
        if start is None:
            body = START.format(root=ROOT, tend=f"{length:.6g}", nodes=nodes)
        else:
            held = os.path.join(work, f"{bench}_{start}_held.inc")
            with open(held, "w") as f:
                f.write(spice_run.node_lines(written[start], ".ic", DUT_NODES))
            body = STEP.format(root=ROOT, fixture=fixture, clk=1 if phase == 1 else 0,
                               load0=f"{load0:.6g}", edge=f"{T_EDGE:.6g}",
                               load1=f"{load1:.6g}", start=held,
                               tend=f"{length:.6g}", nodes=nodes)
        begin = time.time()
        spice_run.run(f"{bench}_settle_{name}", body, head=head)
        print(f"# {bench}_settle_{name}: {length * 1e6:g} us in {time.time() - begin:.1f} s")
        path = os.path.join(work, nodes)
        if not os.path.exists(path):
            raise RuntimeError(f"the settle run {name} wrote no {nodes}")
        written[name] = spice_run.node_voltages(open(path).read(), at=length)
    return {case: written[state] for case, state in states.items()}


def fixture_without_guesses():
    """benches/fixture.inc without its .nodeset starting guesses, which the settled nodes
    replace (two guesses for one node would be ambiguous)."""
    text = open(os.path.join(ROOT, "benches", "fixture.inc")).read()
    kept = [line for line in text.splitlines()
            if not re.match(r"(?i)^\s*\.nodeset\b|^\s*\.param\s+ph1\b", line)]
    if len(kept) == len(text.splitlines()):
        raise RuntimeError("fixture.inc has no .nodeset lines to replace")
    return "\n".join(kept) + "\n"


CASE = """\
.param vin0={{vdd}} vin1={{vdd}} tv0=1 tv1=2 acvin={acvin} acinj={acinj}
.param cklo={clk} ckhi={clk} tck=1 il0={load} il1={load} tl1=1 tl2=2 k=0 tps=1 tpe=2
.include {root}/cells/ldo.spice
.include {fixture}
{nodesets}
{tolerance}
.control
set num_threads=1
{before}
op
echo "vout_op_v = $&v(vout)"
{analysis}
.endc
.end
"""


# ------------------------------------------------------------------------------------------------
# held operating point
# ------------------------------------------------------------------------------------------------
# Tolerances tried in turn when an operating point fails. With the extracted ea at slow_cold no
# single one served every case from the settled nodes: at VIN 1.5 V reltol 1e-6 failed in phase
# 1 at 0 mA; at 1.8 V 1e-3 failed in phase 1 and 1e-5 and 1e-4 in phase 2 (both at 0 mA), and
# each of those converged at another. The settled nodes farthest from a converged operating
# point are charge-held ones (the idle sink diode in gatectl, 0.39 V against 0 V, and a stacked
# node of lvlshift). A case that converged gave the same PM at 1e-3, 1e-4 and 1e-5 (74.11 deg).
TOLERANCES = ("", ".option reltol=1e-5 vntol=1e-8")


def held_case(bench, phase, load, volts, head, ac, before, analysis, names):
    """The operating point from the settled nodes, then the analysis; its figures."""
    name = f"{bench}_p{phase}_{load * 1e3:g}ma".replace(".", "p")
    for attempt, tolerance in enumerate(TOLERANCES):
        body = CASE.format(root=ROOT,
                           fixture=os.path.join(os.environ["SIGNOFF_DIR"], "fixture.inc"),
                           acvin=ac[0], acinj=ac[1], clk=1 if phase == 1 else 0, load=load,
                           nodesets=spice_run.node_lines(volts), tolerance=tolerance,
                           before=before, analysis=analysis)
        deck = name if attempt == 0 else f"{name}_try{attempt + 1}"
        begin = time.time()
        try:
            log = spice_run.run(deck, body, head=head)
        except RuntimeError as exc:
            print(f"# {deck}: failed in {time.time() - begin:.1f} s ({tolerance or 'header'})")
            if attempt == len(TOLERANCES) - 1:
                raise exc
            continue
        print(f"# {deck}: {time.time() - begin:.1f} s ({tolerance or 'header'})")
        break
    found = spice_run.figures(log)
    (vout,) = spice_run.need(found, ["vout_op_v"], name)
    if "vout" not in volts:
        raise RuntimeError(f"{name}: the settled nodes hold no vout")
    if abs(vout - volts["vout"]) > VOUT_MATCH:
        raise RuntimeError(f"{name}: operating point VOUT {vout:.4f} V, settled "
                           f"{volts['vout']:.4f} V")
    return dict(zip(names, spice_run.need(found, names, name)), vout_op_v=vout)


def worst(cases, name, pick):
    """The worst value of one figure over the cases (pick is min or max)."""
    values = [c[name] for c in cases]
    if not values:
        raise ValueError(f"no case printed {name}")
    return pick(values)


def run_cases(bench, loads, ac, before, analysis, names, head=None):
    head = head if head is not None else spice_run.header()
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "fixture.inc"), "w") as f:
        f.write(fixture_without_guesses())
    states = settle(bench, loads, head)
    cases = []
    for phase in PHASES:
        for load in loads:
            volts = states[(phase, load)]
            found = held_case(bench, phase, load, volts, head, ac, before, analysis, names)
            found.update(phase=phase, load=load, vout_settled_v=volts["vout"])
            cases.append(found)
    return cases


def case_line(case, names):
    ph = "clk=1" if case["phase"] == 1 else "clk=0"
    values = " ".join(f"{n}={case[n]:.6g}" for n in names)
    return (f"case {ph} il={case['load']:g}: vout={case['vout_op_v']:.5f} "
            f"settled={case['vout_settled_v']:.5f} {values}")


# ------------------------------------------------------------------------------------------------
# stab: loop gain by Middlebrook injection between VOUT and VSNS, T = -v(vout)/v(vsns)
# ------------------------------------------------------------------------------------------------
STAB = """\
ac dec 40 10 1e9
let t = -v(vout) / v(vsns)
let tdb = db(t)
let tph = 180 + 180 * cph(t) / pi
meas ac ugf when tdb = 0
meas ac pm find tph at = ugf
meas ac tfclk find tdb at = 20e6
meas ac tlow find tdb at = 10
* gain margin: the largest loop gain at or above the UGF where the phase margin has gone to 0
* or below (none up to 1 GHz prints 1000 dB)
let past = (frequency ge ugf) * (tph le 0)
let gmv = -(tdb * past - 1000 * (1 - past))
let gmx = vecmin(gmv)
echo "ugf = $&ugf"
echo "pm = $&pm"
echo "gm = $&gmx"
echo "t_fclk = $&tfclk"
echo "t_10hz = $&tlow"
"""


def stab():
    names = ["ugf", "pm", "gm", "t_fclk", "t_10hz"]
    cases = run_cases("stab", [0.0, 1e-4, 1e-3, 1e-2], (0, 1), "", STAB, names)
    for c in cases:
        print(case_line(c, names))
    print(f"pm_deg = {worst(cases, 'pm', min):.4f}")
    print(f"ugf_hz = {worst(cases, 'ugf', min):.6g}")
    print(f"gm_db = {worst(cases, 'gm', min):.4f}")
    print(f"t_fclk_db = {worst(cases, 't_fclk', max):.4f}")
    print(f"t_10hz_db = {worst(cases, 't_10hz', min):.4f}")


# ------------------------------------------------------------------------------------------------
# psrr: AC on VIN at 1 kHz, -20 log|vout/vin|
# ------------------------------------------------------------------------------------------------
# The GATE clamp and sink of gatectl must be idle at the operating point, or they would set
# the PSRR instead of the amplifier: their currents are read before the .ac.
CLAMP = "@n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids]"
SINK = "@n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids]"
PSRR = f"""\
let clamp = abs({CLAMP}) * 1e6
let sink = abs({SINK}) * 1e6
echo "clamp = $&clamp"
echo "sink = $&sink"
ac lin 1 1e3 1e3
let ps = -db(v(vout) / v(vin))
echo "psrr_1k = $&ps"
"""


def psrr():
    names = ["psrr_1k", "clamp", "sink"]
    cases = run_cases("psrr", [0.0, 1e-2], (1, 0), "", PSRR, names)
    for c in cases:
        print(case_line(c, names))
    print(f"psrr_db = {worst(cases, 'psrr_1k', min):.4f}")
    print(f"clamp_ua = {worst(cases, 'clamp', max):.6g}")
    print(f"sink_ua = {worst(cases, 'sink', max):.6g}")


# ------------------------------------------------------------------------------------------------
# noise: .noise 10 Hz-100 kHz at VOUT, flicker of the chopped devices removed
# ------------------------------------------------------------------------------------------------
# ngspice has no periodic noise analysis. The chopper moves the flicker of the chopped devices
# to fclk, so their flicker coefficients are zeroed and their white noise stays; cascodes, tail,
# bias, divider and pass keep all their noise. The devices are found by their nets in the
# netlist being simulated (chopped.py), since an extracted netlist renumbers them.
NOISE = """\
noise v(vout) VVIN dec 20 10 100e3
* the current plot now holds the integrated noise; onoise_total is in V rms
let vn = onoise_total * 1e6
echo "vn = $&vn"
"""
FLICKER_OFF = "nfalw=0 nfblw=0 nfclw=0 nfaedgelw=0 nfbedgelw=0 nfcedgelw=0"


# group: (MOS type, gate nets, drain nets); drain and source may be swapped in an extracted
# netlist, so either may sit on a drain net. Cascodes (gates on VCP, IEA2) never match.
CHOPPED = {
    "pair": ("nmos", ("INA", "INB"), ("DA", "DB")),
    "pmos_mirror": ("pmos", ("DA", "DB"), ("DA", "DB", "DC", "DD")),
    "nmos_mirror": ("nmos", ("N1",), ("DMA", "DMB")),
}


def chopped_devices(text, top="ldo", path="xdut"):
    """{group: [device names]} of the chopped devices in a netlist, found by their nets and
    kept to the instance that holds the input pair; a group with no device is an error."""
    devices = spice_run.mos_devices(text, top, path)
    groups = {}
    for group, (kind, gates, drains) in CHOPPED.items():
        groups[group] = [m for m in devices if m["model"].endswith(kind)
                         and spice_run.net_is(m["g"], gates)
                         and (spice_run.net_is(m["d"], drains) or spice_run.net_is(m["s"], drains))]
    parents = {m["parent"] for m in groups["pair"]}
    out = {}
    for group, found in groups.items():
        names = [m["device"] for m in found if m["parent"] in parents]
        if not names:
            raise RuntimeError(f"no {group} device found by its nets")
        out[group] = names
    return out


def noise():
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    top = open(os.path.join(ROOT, "cells", "ldo.spice")).read()
    groups = chopped_devices(netlist + "\n" + top)
    for group, devices in groups.items():
        print(f"# {group}: {' '.join(devices)}")
    before = "\n".join(f"altermod {d} {FLICKER_OFF}" for ds in groups.values() for d in ds)
    names = ["vn"]
    cases = run_cases("noise", [1e-3], (1, 0), before, NOISE, names)
    for c in cases:
        print(case_line(c, names))
    print(f"vn_uvrms = {worst(cases, 'vn', max):.4f}")


# ------------------------------------------------------------------------------------------------
# ea (D2 record): Ron x C of the chopper switches at VIN 1.44 V, 1 mA
# ------------------------------------------------------------------------------------------------
# For each node that a switch swaps, the switches on it that are on in the phase (parallel, so
# Ron = 1 / sum gds) and the capacitance they charge: the pair's gate (cgg), the copy's and the
# NMOS mirror's drain (cdd), each plus 5 fF of wire. Devices are found by their nets, as in noise.
EA_VIN = 1.44
WIRE_F = 5e-15
SWITCHED = {"ina": ("INA", "g"), "inb": ("INB", "g"), "dc": ("DC", "d"), "dd": ("DD", "d"),
            "dma": ("DMA", "d"), "dmb": ("DMB", "d")}
# The input chopper runs on the early phases (P1B/P2B, NMOS halves on P1N/P2N), the demodulator
# and the NMOS mirror on the delayed ones (D1B/D2B, D1/D2)
ON_GATE = {1: {"nmos": ("D1", "P1N"), "pmos": ("P1B", "D1B")},
           2: {"nmos": ("D2", "P2N"), "pmos": ("P2B", "D2B")}}
CLOCKS = ("P1B", "P2B", "P1N", "P2N", "D1", "D1B", "D2", "D2B")


def switch_taus(text, phase, top="ldo", path="xdut"):
    """{node: (switch devices on, [(device, capacitance name)])} in one phase."""
    devices = spice_run.mos_devices(text, top, path)
    pairs = [m for m in devices if spice_run.net_is(m["g"], ("INA", "INB"))
             and m["model"].endswith("nmos")]
    parents = {m["parent"] for m in pairs}
    if not parents:
        raise RuntimeError("no input pair found by its nets")
    devices = [m for m in devices if m["parent"] in parents]
    out = {}
    for node, (net, role) in SWITCHED.items():
        on = [m["device"] for m in devices
              if (spice_run.net_is(m["d"], (net,)) or spice_run.net_is(m["s"], (net,)))
              and spice_run.net_is(m["g"], ON_GATE[phase][m["model"][-4:]])]
        loads = []
        for m in devices:
            if spice_run.net_is(m["g"], CLOCKS):
                continue
            if role == "g" and spice_run.net_is(m["g"], (net,)):
                loads.append((m["device"], "cgg"))
            elif role == "d" and spice_run.net_is(m["d"], (net,)):
                loads.append((m["device"], "cdd"))
            elif role == "d" and spice_run.net_is(m["s"], (net,)):
                loads.append((m["device"], "css"))
        if not on or not loads:
            raise RuntimeError(f"phase {phase}: no switch or no load found on {net}")
        out[node] = (on, loads)
    return out


def ea_analysis(taus, phase):
    lines = []
    for node, (on, loads) in taus.items():
        c = " + ".join(f"{d}[{q}]" for d, q in loads)
        g = " + ".join(f"{d}[gds]" for d in on)
        lines.append(f"let t = abs(({c} + {WIRE_F!r}) / ({g})) * 1e9")
        lines.append(f'echo "tau_p{phase}_{node} = $&t"')
    return "\n".join(lines) + "\n"


def ea():
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    text = netlist + "\n" + open(os.path.join(ROOT, "cells", "ldo.spice")).read()
    head = spice_run.header(vdd=EA_VIN)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "fixture.inc"), "w") as f:
        f.write(fixture_without_guesses())
    states = settle("ea", [1e-3], head)
    worst_tau = []
    for phase in PHASES:
        taus = switch_taus(text, phase)
        for node, (on, loads) in taus.items():
            print(f"# phase {phase} {node}: on {' '.join(on)}; "
                  f"load {' '.join(d + '[' + q + ']' for d, q in loads)}")
        names = [f"tau_p{phase}_{node}" for node in taus]
        found = held_case("ea", phase, 1e-3, states[(phase, 1e-3)], head, (0, 0), "",
                          ea_analysis(taus, phase), names)
        print(f"phase{phase}_vout_v = {found['vout_op_v']:.6f}")
        for n in names:
            print(f"{n}_ns = {found[n]:.4f}")
            worst_tau.append(found[n])
    print(f"tau_max_ns = {max(worst_tau):.4f}")


BENCHES = {"stab": stab, "psrr": psrr, "noise": noise, "ea": ea}

if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
            raise RuntimeError(f"usage: held.py {'|'.join(BENCHES)}")
        BENCHES[sys.argv[1]]()
    except Exception as exc:  # any failure is a failed run, never a figure
        print(f"held.py: {exc}", file=sys.stderr)
        sys.exit(1)
