#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# model_bench.py        block fits, the loop model and its PSRR against the transistors
# ----------------------------------------------------------------------------------------------
"""model: the real-number model of the averaged loop (model/ldo_model.sv) against the transistors.

1. Block runs at this corner and VIN (ngspice runs on the cells of $SIGNOFF_NETLIST):
   the divider at codes 0, +15 and -16 (beta and its step, its conductance); the pass device's
   gate voltage at each load; then, at that gate voltage, the pass device's gm, gds, Cgs and
   Cgd, the compensation and load capacitances, and the amplifier (with its bias, clock stage,
   level shifter and gatectl, the clock held in each phase): the held Gm from VFB, and the
   conductances of GATE to ground and to VIN taken apart from a GATE run and a VIN run. Then
   the same block with the clock running, GATE held, VFB stepped by 4 mV about the held
   phases' balance: the chopped Gm from the output current averaged over whole clock periods.
   The model's Gm is the chopped one.
2. The model in Icarus for each phase and load, with a sine on VIN at 10 Hz and 1 kHz.
3. The transistors' psrr operating point (benches/held.py: settled transient, then .ac with the
   chopper held in each phase) at the same loads and frequencies.

With the argument fit, only step 1 at 10 mA: the model's main parameters at full load, the worse
of the two phases (g_gnd_ns, the amplifier's output conductance to ground, has a row).

Both print gm_chopped_us, gm_held_us (the mean of the held phases) and their gm_ratio, at the
load with the least ratio.

Figures from the model: psrr_db and psrr_10hz_db (the least over phases and loads). Their
agreement with the transistors: psrr_error_db and psrr_10hz_error_db (the largest difference
over the same cases). The transistors' own least PSRR is printed as psrr_transistors_db and
psrr_10hz_transistors_db.
"""
import concurrent.futures
import math
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import held  # noqa: E402
import spice_run  # noqa: E402

LOADS = (0.0, 10e-3)
PHASES = (1, 2)
FREQS = (10.0, 1e3)
F_CAP = 100e3          # capacitances from the imaginary part here
CODES = {"c0": 16, "cp15": 31, "cm16": 0}    # SEL_N index of codes 0, +15, -16
DIV_UNITS = 461        # VOUT = VREF x 461 / (384 - k): beta step 1 / 461 per code

# ------------------------------------------------------------------------------------------------
# block decks
# ------------------------------------------------------------------------------------------------
# The amplifier's block: its real neighbours on GATE (gatectl) and on its inputs (bias, the clock
# stage on VOUT and the level shifter), VOUT and GATE held by sources. Operating point guesses as
# in benches/fixture.inc: the beta multiplier also has a zero-current solution.
EA_BLOCK = """\
.subckt model_ea vin vout vref vfb gate clk
xbias vin 0 vout iea1 iea2 bok bias
xea vin 0 vref vfb gate iea1 iea2 bok p1b p2b p1n p2n d1 d1b d2 d2b ea
xgc vin 0 vout vref iea1 bok gate gatectl
xclk vout 0 clk iea1 ck ckb ckd ckdb clkin
xlvl vin vout 0 ck ckb ckd ckdb p1b p2b p1n p2n d1 d1b d2 d2b lvlshift
.ends
"""

EA_GUESSES = ("xbias.ng=0.62 xbias.vb=1.02 xbias.nbd=0.71 "
              "xbias.yb=0 iea1=0.64 iea2=1.02 xea.tail=0.28 xea.n1=0.75 xea.sna=0.27 "
              "xea.snb=0.27 xea.dma=0.25 xea.dmb=0.25")
EA_GUESSES_VIN = {"xbias.pg": 0.67, "xbias.pd": 0.68, "xbias.y": 0.03, "bok": 0.0,
                  "xea.da": 0.74, "xea.db": 0.74, "xea.vcp": 1.23, "xea.dc": 0.35,
                  "xea.dd": 0.35, "xea.spa": 0.39, "xea.spb": 0.39}


def ea_copy(name, phase, vgate, ac, vdd, vref):
    """One amplifier block with its own sources; ac is the source that carries AC 1 (vfb,
    gate, vin or None)."""
    def acs(src):
        return " AC 1" if ac == src else ""
    clk = "{vclk}" if phase == 1 else "0"
    lines = [
        f"V{name}_in {name}_vin 0 DC {vdd!r}{acs('vin')}",
        f"V{name}_out {name}_vout 0 DC {{vnom}}",
        f"V{name}_ref {name}_vrs 0 DC {vref!r}",
        f"R{name}_ref {name}_vrs {name}_vref 10",
        f"V{name}_fb {name}_vfb 0 DC {vref!r}{acs('vfb')}",
        f"V{name}_g {name}_gate 0 DC {vgate!r}{acs('gate')}",
        f"V{name}_ck {name}_cks 0 DC {clk}",
        f"R{name}_ck {name}_cks {name}_clk 1k",
        f"x{name} {name}_vin {name}_vout {name}_vref {name}_vfb {name}_gate {name}_clk model_ea",
    ]
    guesses = [f"v(x{name}.{g.split('=')[0]})={g.split('=')[1]}" for g in EA_GUESSES.split()]
    guesses += [f"v(x{name}.{node})={vdd - drop!r}" for node, drop in EA_GUESSES_VIN.items()]
    # the early phases P1/P2 are inside the level shifter; the delayed D* follow them
    on, off = (vdd, 0.0) if phase == 1 else (0.0, vdd)
    guesses += [f"v(x{name}.xlvl.p1)={on!r}", f"v(x{name}.p1b)={off!r}",
                f"v(x{name}.xlvl.p2)={off!r}", f"v(x{name}.p2b)={on!r}",
                f"v(x{name}.d1)={on!r}", f"v(x{name}.d1b)={off!r}",
                f"v(x{name}.d2)={off!r}", f"v(x{name}.d2b)={on!r}"]
    lines += [".nodeset " + g for g in guesses]
    return "\n".join(lines) + "\n"


def sel_pins(index, node):
    """fbdiv's SEL_N31..SEL_N0 with SEL_N[index] low and the others at node."""
    return " ".join("0" if i == index else node for i in range(31, -1, -1))


DIV_DECK = """\
.param vnom={vnom!r}
{blocks}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def div_deck(vnom, vdd, vref):
    """The divider at three codes and one amplifier block in each phase (VOUT's other loads)."""
    blocks, prints = [EA_BLOCK], []
    for name, index in CODES.items():
        blocks.append(f"V{name} {name}_s 0 DC {{vnom}}\n"
                      f"x{name} {name}_s 0 {name}_s {name}_fb 0 0 0 0 0 "
                      f"{sel_pins(index, name + '_s')} fbdiv")
        prints.append(f"let r = v({name}_fb) / v({name}_s)\necho \"beta_{name} = $&r\"")
        prints.append(f"let i = -i(v{name})\necho \"idiv_{name} = $&i\"")
    for phase in PHASES:
        name = f"q{phase}"
        blocks.append(ea_copy(name, phase, vdd - 1.0, None, vdd, vref))
        prints.append(f"let i = -i(v{name}_out)\necho \"irest_p{phase} = $&i\"")
        prints.append(f"echo \"iea1_p{phase} = $&v(x{name}.iea1)\"")
    return DIV_DECK.format(vnom=vnom, blocks="\n".join(blocks), prints="\n".join(prints))


# The pass device's gate voltage at each load: a DC sweep of GATE with VOUT held.
PASS_DC = """\
.param vnom={vnom!r}
VIN pin 0 DC {vdd!r}
VG pg 0 DC {start!r}
VD pd 0 DC {{vnom}}
xp pin pg pd pass
.control
set num_threads=1
dc VG {start!r} {stop!r} 1m
{meas}
.endc
.end
"""


def pass_dc_deck(vnom, vdd, targets):
    meas = []
    for n, target in enumerate(targets):
        meas.append(f"meas dc vg{n} when i(vd)={target!r} fall=1")
        meas.append(f"echo \"vgate_{n} = $&vg{n}\"")
    return PASS_DC.format(vnom=vnom, vdd=vdd, start=max(vdd - 2.5, 0.0), stop=vdd - 0.2,
                          meas="\n".join(meas))


PASS_AC = """\
.param vnom={vnom!r}
{blocks}
.control
set num_threads=1
op
{op_prints}
ac lin 1 10 10
{low_prints}
ac lin 1 {fcap!r} {fcap!r}
{cap_prints}
.endc
.end
"""


def pass_ac_deck(vnom, vdd, vgates):
    """The pass device at each gate voltage (AC on GATE, on VOUT), the compensation capacitor
    with its zero resistor, and the bench's 100 pF load. Conductances from the real part at
    10 Hz, capacitances from the imaginary part at F_CAP."""
    blocks, op_prints, low, cap = [], [], [], []
    w = 2 * math.pi * F_CAP
    for n, vg in enumerate(vgates):
        for src in ("g", "d"):
            name = f"p{n}{src}"
            blocks.append(
                f"V{name}_in {name}_vin 0 DC {vdd!r}\n"
                f"V{name}_g {name}_g 0 DC {vg!r}{' AC 1' if src == 'g' else ''}\n"
                f"V{name}_d {name}_d 0 DC {{vnom}}{' AC 1' if src == 'd' else ''}\n"
                f"x{name} {name}_vin {name}_g {name}_d pass")
        op_prints.append(f"let x = i(vp{n}g_d)\necho \"ipass_{n} = $&x\"")
        low.append(f"let x = -real(i(vp{n}g_d))\necho \"gm_p_{n} = $&x\"")
        low.append(f"let x = -real(i(vp{n}d_d))\necho \"gds_p_{n} = $&x\"")
        cap.append(f"let x = -imag(i(vp{n}g_g)) / {w!r}\necho \"cgg_p_{n} = $&x\"")
        cap.append(f"let x = imag(i(vp{n}d_g)) / {w!r}\necho \"cgd_p_{n} = $&x\"")
    blocks.append(f"VCC ccg 0 DC {vgates[0]!r} AC 1\nVCCO cco 0 DC {{vnom}}\nxcc ccg cco 0 ccomp")
    blocks.append("VCL clv 0 DC {vnom} AC 1\nXCL clv 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1")
    cap.append(f"let z = -1 / i(vcc)\nlet x = -1 / ({w!r} * imag(z))\necho \"cc = $&x\"")
    cap.append(f"let x = -imag(i(vcl)) / {w!r}\necho \"cl = $&x\"")
    return PASS_AC.format(vnom=vnom, blocks="\n".join(blocks), op_prints="\n".join(op_prints),
                          low_prints="\n".join(low), fcap=F_CAP, cap_prints="\n".join(cap))


# One deck for each phase and load: three copies of the amplifier's block, each with AC 1 on one
# source. Twelve copies in one deck needed gmin stepping for 56 s an operating point; three took
# 3-5 s. VFB is first swept to where the amplifier's output current into the held GATE is zero,
# as it is in the loop: at VFB = VREF the output current of a PMOS side in triode (no load, fast
# and hot) moved the mirror currents, and the model missed the transistors' PSRR at 10 Hz by
# 3.5 dB (VIN 1.8 V). IEA1 is read from the sweep at VFB0, since an op there repeated the gmin
# stepping of the .ac's own operating point (a quarter of the deck's run time).
EA_AC = """\
.param vnom={vnom!r}
{blocks}
.control
set num_threads=1
dc vefb_fb {low!r} {high!r} 0.1m
meas dc vfb0 when i(vefb_g)=0
echo "vfb0 = $&vfb0"
let iea1 = 0
meas dc iea1 find v(xefb.iea1) at=$&vfb0
echo "iea1 = $&iea1"
alter @vefb_fb[dc] = vfb0
alter @vegate_fb[dc] = vfb0
alter @vevin_fb[dc] = vfb0
ac lin 1 10 10
{ac_prints}
.endc
.end
"""
VFB_SPAN = 40e-3


def ea_ac_deck(vnom, vdd, vref, phase, vgate):
    blocks, ac_prints = [EA_BLOCK], []
    for src in ("fb", "gate", "vin"):
        name = f"e{src}"
        blocks.append(ea_copy(name, phase, vgate, {"fb": "vfb"}.get(src, src), vdd, vref))
        ac_prints.append(f"let x = real(i(v{name}_g))\necho \"ea_{src} = $&x\"")
    return EA_AC.format(vnom=vnom, blocks="\n".join(blocks), ac_prints="\n".join(ac_prints),
                        low=vref - VFB_SPAN, high=vref + VFB_SPAN)


# ------------------------------------------------------------------------------------------------
# chopped Gm
# ------------------------------------------------------------------------------------------------
# The amplifier's block with the clock running, GATE and VOUT held, VFB from the divider at code
# 0 with VSNS stepped down at the end of the first window. VIN ramps from 0 with CLK low: an
# operating point straight at VIN failed with the extracted ea. The output current and VFB are
# averaged over whole clock periods in a window before the step and one after it. At tt, 3.6 V,
# 10 mA the current 6 periods after the step was within 0.05 % of its mean in the second
# window. Keep the step capped at 0.2 ns, because at tt and 1.8 V a 0.5 ns cap put the chopped Gm
# 1.0 % higher and a 1 ns cap 1.6 % higher.
T_RAMP = 0.5e-6
T_CLOCK = 1.005e-6
T_WINDOW = 1.2e-6          # first window; the step at its end
WINDOW_PERIODS = 10
SETTLE_PERIODS = 14        # from the step to the second window (the divider's RC)
GM_STEP = 2e-3             # VFB about balance, +-


def gm_times(fclk):
    """(step, first window, second window, stop) in s, each window (start, stop)."""
    period = 1.0 / fclk
    first = (T_WINDOW, T_WINDOW + WINDOW_PERIODS * period)
    step = first[1]
    start = step + SETTLE_PERIODS * period
    second = (start, start + WINDOW_PERIODS * period)
    return step, first, second, second[1]


GM_TRAN = """\
.param vnom={vnom!r}
{block}
Vcin vin 0 PWL(0 0 {ramp!r} {vdd!r})
Vcout vout 0 DC {{vnom}}
Vcref vrs 0 DC {vref!r}
Rcref vrs vref 10
Vcsns vsns 0 PWL(0 {vhigh!r} {step!r} {vhigh!r} {edge!r} {vlow!r})
xcfb vsns 0 vout vfb 0 0 0 0 0 {sel} fbdiv
Vcg gate 0 DC {vgate!r}
Vcck cks 0 PULSE(0 {{vclk}} {tclk!r} 1n 1n {width!r} {period!r})
Rcck cks clk 1k
xc vin vout vref vfb gate clk model_ea
.nodeset {guesses}
.option klu method=trap
.control
set num_threads=1
save i(vcg) v(vfb) v(xc.iea1)
tran 0.1n {stop!r} 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata {data} i(vcg) v(vfb) v(xc.iea1)
.endc
.end
"""
GM_COLUMNS = ("time", "i(vcg)", "v(vfb)", "v(xc.iea1)")


def gm_deck(vnom, vdd, vref, vgate, center, beta0, fclk, data):
    """The chopped block stepped from center + GM_STEP to center - GM_STEP on VFB (through
    the divider at code 0); its waveforms go to the file data. KLU and trapezoidal
    integration (the header sets gear): the fit at tt took 385 CPU-s against 445 with gear and
    the default solver for both VIN, gm_ratio 0.6276 / 0.7245 against 0.6242 / 0.7224 at 1.8 /
    3.6 V (signoff sim model_fit --corner tt, 2026-12-25 04:08-04:15)."""
    step, _, _, stop = gm_times(fclk)
    period = 1.0 / fclk
    # the bias and pair guesses only: the others are for VIN up, and VIN starts at 0 here
    guesses = " ".join(f"v(xc.{g.split('=')[0]})={g.split('=')[1]}"
                       for g in EA_GUESSES.split()[:8])
    return GM_TRAN.format(vnom=vnom, block=EA_BLOCK, ramp=T_RAMP, vdd=vdd, vref=vref,
                          vhigh=(center + GM_STEP) / beta0, vlow=(center - GM_STEP) / beta0,
                          step=step, edge=step + 1e-9, sel=sel_pins(CODES["c0"], "vout"),
                          vgate=vgate, tclk=T_CLOCK, width=period / 2 - 1e-9, period=period,
                          guesses=guesses, stop=stop, data=data)


def read_columns(path, names):
    """The columns of an ngspice wrdata file (one time column, a header of vector names),
    {name: list}. Other names, a short row, a word that is no number or a time that goes back
    is an error."""
    with open(path) as f:
        header = f.readline().split()
        if tuple(header) != tuple(names):
            raise ValueError(f"{path}: columns {header}, expected {list(names)}")
        columns = {name: [] for name in names}
        for line in f:
            words = line.split()
            if len(words) != len(names):
                raise ValueError(f"{path}: not {len(names)} numbers: {line.strip()!r}")
            for name, word in zip(names, words):
                columns[name].append(float(word))
    t = columns[names[0]]
    if len(t) < 2:
        raise ValueError(f"{path}: {len(t)} rows")
    if any(b < a for a, b in zip(t, t[1:])):
        raise ValueError(f"{path}: time goes back")
    return columns


def window_mean(t, x, start, stop, period):
    """The mean of x over start..stop, which must span a whole number of periods inside the
    samples; x is taken as linear between samples."""
    periods = (stop - start) / period
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"window of {periods:.6f} periods, not a whole number")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g}-{stop:g} s outside the samples {t[0]:g}-{t[-1]:g} s")

    def at(time):
        for i in range(1, len(t)):
            if t[i] >= time:
                if t[i] == t[i - 1]:
                    return x[i]
                return x[i - 1] + (x[i] - x[i - 1]) * (time - t[i - 1]) / (t[i] - t[i - 1])
        raise ValueError(f"no sample at {time:g} s")

    points = [(start, at(start))]
    points += [(ti, xi) for ti, xi in zip(t, x) if start < ti < stop]
    points.append((stop, at(stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def gm_from_steps(before, after):
    """Gm from the (output current, VFB) means before and after the step; it must be above 0
    (the output current falls with VFB)."""
    dv = after[1] - before[1]
    if not abs(dv) > 1e-6:
        raise ValueError(f"VFB moved {dv * 1e3:g} mV between the windows")
    gm = (after[0] - before[0]) / dv
    if not gm > 0:
        raise ValueError(f"chopped Gm {gm:g} S, expected above 0")
    return gm


def gm_ratio(chopped, held):
    """Chopped over held Gm, both above 0."""
    if not (chopped > 0 and held > 0):
        raise ValueError(f"Gm chopped {chopped:g} S, held {held:g} S: both must be above 0")
    return chopped / held


def least_ratio(gains):
    """The (load, chopped, held, ratio) of the least ratio over {load: (chopped, held)}."""
    if not gains:
        raise ValueError("no Gm to compare")
    rows = [(load, c, h, gm_ratio(c, h)) for load, (c, h) in gains.items()]
    return min(rows, key=lambda row: row[3])


def chopped_gm(path, fclk):
    """Gm of one chopped block run from its waveform file."""
    columns = read_columns(path, GM_COLUMNS)
    t = columns["time"]
    _, first, second, _ = gm_times(fclk)
    means = []
    for start, stop in (first, second):
        iea1 = window_mean(t, columns["v(xc.iea1)"], start, stop, 1.0 / fclk)
        if iea1 < 0.3:
            raise ValueError(f"bias off in the chopped block (IEA1 {iea1:.3f} V)")
        means.append(tuple(window_mean(t, columns[name], start, stop, 1.0 / fclk)
                           for name in ("i(vcg)", "v(vfb)")))
    return gm_from_steps(*means)


def run_chopped(decks, fclk, head, work):
    """{key: chopped Gm} for decks {key: (name, deck text)}, two ngspice runs at a time."""
    def one(key):
        name, deck = decks[key]
        spice_run.run(name, deck, head=head, work=work)
        return key, chopped_gm(os.path.join(work, name + ".txt"), fclk)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, decks))


# ------------------------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------------------------
def positive(found, name, where):
    value = found.get(name)
    if value is None:
        raise RuntimeError(f"{where} printed no {name}")
    if not value > 0:
        raise RuntimeError(f"{where}: {name} = {value:g}, expected above 0")
    return value


def fit_divider(found, vnom, vref):
    """beta at code 0, its step a code (from codes +15 and -16), the divider's conductance,
    and VOUT's other load current in each phase."""
    beta0 = positive(found, "beta_c0", "divider")
    step = (found["beta_cm16"] - found["beta_cp15"]) / 31
    if not step > 0:
        raise RuntimeError(f"divider: beta step {step:g} a code, expected above 0")
    g_div = positive(found, "idiv_c0", "divider") / vnom
    irest = {p: positive(found, f"irest_p{p}", "amplifier blocks") for p in PHASES}
    for p in PHASES:
        if found[f"iea1_p{p}"] < 0.3:
            raise RuntimeError(f"bias off in the phase {p} block (IEA1 {found[f'iea1_p{p}']:.3f} V)")
    return beta0, step, g_div, irest


def fit_blocks(found, ea, gm, n, phase, vdd, vref, vnom, vgate, i_pass, beta0, step, g_div,
               irest):
    """The model's parameters for load n and one phase, from the pass deck's figures (found),
    the held amplifier deck's (ea) and the chopped Gm (gm)."""
    if ea["iea1"] < 0.3:
        raise RuntimeError(f"bias off in the amplifier block (IEA1 {ea['iea1']:.3f} V)")
    positive(ea, "ea_fb", "amplifier Gm")
    if not gm > 0:
        raise RuntimeError(f"chopped Gm {gm:g} S, expected above 0")
    vos = spice_run.need(ea, ["vfb0"], "amplifier")[0] - vref
    g_sum = -spice_run.need(ea, ["ea_gate"], "amplifier")[0]
    g_vin = spice_run.need(ea, ["ea_vin"], "amplifier")[0]
    if not g_sum > 0:
        raise RuntimeError(f"GATE's conductance {g_sum:g} S, expected above 0")
    # either part may be negative (see model/ldo_model.sv)
    g_gnd = g_sum - g_vin
    gm_p = positive(found, f"gm_p_{n}", "pass")
    gds_p = positive(found, f"gds_p_{n}", "pass")
    cgd = positive(found, f"cgd_p_{n}", "pass")
    cgs = positive(found, f"cgg_p_{n}", "pass") - cgd
    if not cgs > 0:
        raise RuntimeError(f"pass Cgs {cgs:g} F, expected above 0")
    vsg = vdd - vgate
    vsg0 = vsg - (i_pass - gds_p * (vdd - vnom)) / gm_p
    return {"GM": gm, "G_GND": g_gnd, "G_VIN": g_vin, "CC": positive(found, "cc", "ccomp"),
            "VOS": vos, "VIN0": vdd, "VGATE0": vgate,
            "GM_P": gm_p, "GDS_P": gds_p, "CGS": cgs, "CGD": cgd, "VSG0": vsg0,
            "CL": positive(found, "cl", "load"), "I_BLEED": irest[phase], "G_DIV": g_div,
            "BETA0": beta0, "BETA_STEP": step}


# ------------------------------------------------------------------------------------------------
# model runs
# ------------------------------------------------------------------------------------------------
MODEL_SOURCES = [os.path.join(ROOT, "model", "ldo_model.sv"),
                 os.path.join(ROOT, "model", "psrr_tb.sv")]


def run_model(name, params, vdd, vref, load, freq, work):
    """Icarus on the model with a sine on VIN; the file of samples it wrote."""
    out = os.path.join(work, name + ".txt")
    vvp = os.path.join(work, name + ".vvp")
    settings = dict(params, VDD=vdd, VREF=vref, ILOAD=load, FREQ=freq)
    cmd = ["iverilog", "-g2012", "-s", "psrr_tb", "-o", vvp]
    cmd += [f"-Ppsrr_tb.{k}={v!r}" for k, v in settings.items()]
    log = os.path.join(work, name + ".log")
    with open(log, "w") as f:
        for step in (cmd + MODEL_SOURCES, ["vvp", "-n", vvp, f"+out={out}"]):
            rc = subprocess.run(step, cwd=work, stdout=f, stderr=subprocess.STDOUT).returncode
            if rc != 0:
                raise RuntimeError(f"{step[0]} failed on the model (see {log})")
    if "psrr_tb: done" not in open(log).read():
        raise RuntimeError(f"the model run {name} did not finish (see {log})")
    return out


def read_samples(path):
    """(time, vin, vout) columns of a model run's file; a short or garbled file is an error."""
    t, vin, vout = [], [], []
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) != 3:
                raise ValueError(f"{path}: not 'time vin vout': {line.strip()!r}")
            a, b, c = (float(w) for w in words)
            t.append(a)
            vin.append(b)
            vout.append(c)
    if len(t) < 16:
        raise ValueError(f"{path}: {len(t)} samples")
    return t, vin, vout


def ratio_at(t, vin, vout, freq):
    """|VOUT| / |VIN| at freq from samples that span whole periods at an even step (the
    fundamental's Fourier coefficients)."""
    n = len(t)
    dt = (t[-1] - t[0]) / (n - 1)
    if any(abs(t[i + 1] - t[i] - dt) > 1e-6 * dt for i in range(n - 1)):
        raise ValueError("samples not evenly spaced")
    periods = n * dt * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"samples span {periods:.6f} periods, not a whole number")

    def amplitude(x):
        c = sum(v * math.cos(2 * math.pi * freq * ti) for v, ti in zip(x, t))
        s = sum(v * math.sin(2 * math.pi * freq * ti) for v, ti in zip(x, t))
        return 2 * math.hypot(c, s) / n

    a_in = amplitude(vin)
    if not a_in > 1e-9 * max(abs(v) for v in vin):
        raise ValueError("no sine on VIN")
    return amplitude(vout) / a_in


def psrr_db(ratio):
    if not ratio > 0:
        raise ValueError(f"VOUT/VIN ratio {ratio:g}")
    return -20 * math.log10(ratio)


# ------------------------------------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------------------------------------
TRANSISTORS = """\
ac lin 1 10 10
let ps = -db(v(vout) / v(vin))
echo "tr_10 = $&ps"
ac lin 1 1e3 1e3
let ps = -db(v(vout) / v(vin))
echo "tr_1k = $&ps"
"""


def worst_error(pairs):
    """The largest |model - transistors| over (model, transistors) pairs."""
    if not pairs:
        raise ValueError("no case to compare")
    return max(abs(m - t) for m, t in pairs)


def block_fit(vdd, vref, loads=LOADS, phases=PHASES, head=None, prefix="model", fclk=None):
    """The model's parameters {(phase, load): {name: value}} from block runs at this corner,
    VIN vdd and each load (A), and {load: (chopped Gm, held Gm)}, the held Gm the mean over
    the phases. head: the deck header (default this run's); fclk: the clock (default this
    run's)."""
    head = head if head is not None else spice_run.header()
    fclk = fclk if fclk is not None else float(os.environ["SIGNOFF_FCLK"])
    work = os.environ["SIGNOFF_DIR"]
    begin = time.time()
    vnom = vref * DIV_UNITS / 384
    found = spice_run.figures(spice_run.run(f"{prefix}_div", div_deck(vnom, vdd, vref),
                                            head=head))
    beta0, step, g_div, irest = fit_divider(found, vnom, vref)
    vnom = vref / beta0
    i_min = irest[2] + g_div * vnom
    targets = [load + i_min for load in loads]
    found = spice_run.figures(spice_run.run(f"{prefix}_pass_dc",
                                            pass_dc_deck(vnom, vdd, targets), head=head))
    vgates = spice_run.need(found, [f"vgate_{n}" for n in range(len(loads))], "pass sweep")
    found = spice_run.figures(spice_run.run(f"{prefix}_pass_ac",
                                            pass_ac_deck(vnom, vdd, vgates), head=head))
    ea = {}
    for n, load in enumerate(loads):
        for phase in phases:
            name = f"{prefix}_ea_p{phase}_{load * 1e3:g}ma"
            ea[(phase, load)] = spice_run.figures(spice_run.run(
                name, ea_ac_deck(vnom, vdd, vref, phase, vgates[n]), head=head))
    print(f"# blocks: {time.time() - begin:.1f} s; VOUT {vnom:.5f} V, I_min {i_min * 1e6:.2f} uA")

    # chopped, stepped about the mean of the held phases' balance
    begin = time.time()
    decks, held_gm = {}, {}
    for n, load in enumerate(loads):
        cases = [ea[(phase, load)] for phase in phases]
        center = sum(spice_run.need(c, ["vfb0"], "amplifier")[0] for c in cases) / len(cases)
        held_gm[load] = sum(positive(c, "ea_fb", "amplifier Gm") for c in cases) / len(cases)
        name = f"{prefix}_gm_{load * 1e3:g}ma"
        decks[load] = (name, gm_deck(vnom, vdd, vref, vgates[n], center, beta0, fclk,
                                     name + ".txt"))
    try:
        chopped = run_chopped(decks, fclk, head, work)
    except ValueError as error:
        raise RuntimeError(f"chopped Gm: {error}") from None
    print(f"# chopped blocks: {time.time() - begin:.1f} s")

    params = {}
    for n, load in enumerate(loads):
        i_pass = positive(found, f"ipass_{n}", "pass")
        if abs(i_pass - targets[n]) > 0.01 * targets[n]:
            raise RuntimeError(f"pass current {i_pass:g} A at load {n}, target {targets[n]:g} A")
        for phase in phases:
            params[(phase, load)] = fit_blocks(found, ea[(phase, load)], chopped[load], n, phase,
                                               vdd, vref, vnom, vgates[n], i_pass, beta0, step,
                                               g_div, irest)
    return params, {load: (chopped[load], held_gm[load]) for load in loads}


def print_gains(gains):
    """Chopped and held Gm at each load, and the figures of the load with the least ratio."""
    for load, (chopped, held) in gains.items():
        print(f"# Gm at {load * 1e3:g} mA: chopped {chopped * 1e6:.3f} uS, held "
              f"{held * 1e6:.3f} uS, ratio {gm_ratio(chopped, held):.4f}")
    _, chopped, held, ratio = least_ratio(gains)
    print(f"gm_chopped_us = {chopped * 1e6:.4f}")
    print(f"gm_held_us = {held * 1e6:.4f}")
    print(f"gm_ratio = {ratio:.4f}")


def main():
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    head = spice_run.header()
    params, gains = block_fit(vdd, vref, head=head)

    # model
    begin = time.time()
    model = {}
    for (phase, load), p in params.items():
        for freq in FREQS:
            name = f"loop_p{phase}_{load * 1e3:g}ma_{freq:g}hz"
            t, vin, vout = read_samples(run_model(name, p, vdd, vref, load, freq, work))
            model[(phase, load, freq)] = psrr_db(ratio_at(t, vin, vout, freq))
    print(f"# model runs: {time.time() - begin:.1f} s")

    # transistors
    cases = held.run_cases("model", list(LOADS), (1, 0), "", TRANSISTORS, ["tr_10", "tr_1k"],
                           head=head)
    pairs = {10.0: [], 1e3: []}
    for c in cases:
        key = (c["phase"], c["load"])
        p = params[key]
        m10, m1k = model[key + (10.0,)], model[key + (1e3,)]
        pairs[10.0].append((m10, c["tr_10"]))
        pairs[1e3].append((m1k, c["tr_1k"]))
        print(f"case clk={'1' if c['phase'] == 1 else '0'} il={c['load']:g}: "
              f"model {m10:.3f} / {m1k:.3f} dB, transistors {c['tr_10']:.3f} / "
              f"{c['tr_1k']:.3f} dB at 10 Hz / 1 kHz; Gm {p['GM'] * 1e6:.3f} uS, g_gnd "
              f"{p['G_GND'] * 1e9:.3f} nS, Vos {p['VOS'] * 1e3:.3f} mV, g_vin {p['G_VIN'] * 1e9:.3f} nS, Cc "
              f"{p['CC'] * 1e12:.3f} pF, gm_p {p['GM_P'] * 1e3:.4f} mS, gds_p "
              f"{p['GDS_P'] * 1e6:.3f} uS, Cgs {p['CGS'] * 1e12:.3f} pF, Cgd "
              f"{p['CGD'] * 1e12:.3f} pF, beta {p['BETA0']:.6f}")
    print_gains(gains)
    print("# psrr_db and psrr_10hz_db come from the model (chopped Gm); *_error_db compare it "
          "with the transistors' held .ac (extracted ea)")
    print(f"psrr_db = {min(m for m, _ in pairs[1e3]):.4f}")
    print(f"psrr_10hz_db = {min(m for m, _ in pairs[10.0]):.4f}")
    print(f"psrr_error_db = {worst_error(pairs[1e3]):.4f}")
    print(f"psrr_10hz_error_db = {worst_error(pairs[10.0]):.4f}")
    print(f"psrr_transistors_db = {min(t for _, t in pairs[1e3]):.4f}")
    print(f"psrr_10hz_transistors_db = {min(t for _, t in pairs[10.0]):.4f}")


# GATE's conductance to ground at full load, where the NMOS cascode is saturated (at no load
# GATE sits near VIN, and the cascode's drain voltage raises it up to 0.25 uS, fast and hot).
# A bench of its own (model_bench.py fit): the block fit alone takes a tenth of the model bench.
FIT_FIGURES = (("gm_us", "GM", 1e6, max), ("g_gnd_ns", "G_GND", 1e9, max),
               ("g_vin_ns", "G_VIN", 1e9, max), ("vos_mv", "VOS", 1e3, max),
               ("cc_pf", "CC", 1e12, max), ("gm_p_ms", "GM_P", 1e3, min),
               ("gds_p_us", "GDS_P", 1e6, max))


def fit():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    params, gains = block_fit(vdd, vref, loads=(max(LOADS),))
    for figure, name, scale, pick in FIT_FIGURES:
        print(f"{figure} = {pick(p[name] for p in params.values()) * scale:.6g}")
    print_gains(gains)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["fit"]:
            fit()
        elif sys.argv[1:]:
            raise ValueError(f"usage: model_bench.py [fit], not {' '.join(sys.argv[1:])}")
        else:
            main()
    except (RuntimeError, ValueError, KeyError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
