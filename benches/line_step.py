#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# line_step.py          PSRR at 1 kHz from a VIN step, chopped and held
# ----------------------------------------------------------------------------------------------
"""Below the loop's UGF the line transfer is H(s) = a + s tau. For a VIN step dVIN, a is the
settled shift of VOUT over dVIN and tau the area of VOUT - VOUT0 - a (VIN - VIN0) over dVIN,
whatever the edge, so |H| at 1 kHz follows from the two. The deck (benches/psrr_chopped.sp)
runs the step with the chopper running and again with it held; levels are means over whole
chopping periods.

    python3 benches/line_step.py

A command bench of signoff/ldo.toml: it works in $SIGNOFF_DIR through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and exits non-zero when a run or a reading fails.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run  # noqa: E402
from stress import read_raw  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# step timing of benches/psrr_chopped.sp (s)
T_STEP = 5.5e-6        # VIN starts to rise
T_END = 9.5e-6         # end of the run
T_LEVEL = 0.5e-6       # each level window: 10 periods at 20 MHz
F_PSRR = 1e3


def mean(t, v, t0, t1):
    """Mean of v over [t0, t1] by the trapezoid rule on the simulator's own time points."""
    slack = 1e-12
    if t0 < t[0] - slack or t1 > t[-1] + slack or t1 <= t0:
        raise ValueError(f"window {t0:g}-{t1:g} s is outside the run ({t[0]:g}-{t[-1]:g} s)")
    return integral(t, v, t0, t1) / (t1 - t0)


def integral(t, v, t0, t1):
    """Integral of v over [t0, t1], the ends interpolated."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (vv[1:] + vv[:-1]) / 2))


def line_step(t, vin, vout, t_step=T_STEP, t_end=T_END, window=T_LEVEL):
    """{a, tau_ns, psrr_1k_db, dc_db, vin_step_mv, drift_before_uv, drift_after_uv} of one run."""
    if len(t) < 3 or np.any(np.diff(t) < 0):
        raise ValueError("time is not increasing")
    vout0 = mean(t, vout, t_step - window, t_step)
    vin0 = mean(t, vin, t_step - window, t_step)
    vout1 = mean(t, vout, t_end - window, t_end)
    vin1 = mean(t, vin, t_end - window, t_end)
    dvin = vin1 - vin0
    if abs(dvin) < 1e-3:
        raise ValueError(f"VIN moved by {dvin * 1e3:.3f} mV: no step")
    a = (vout1 - vout0) / dvin
    tau = (integral(t, vout - vout0, t_step, t_end)
           - a * integral(t, vin - vin0, t_step, t_end)) / dvin
    h = math.hypot(a, 2 * math.pi * F_PSRR * tau)
    return {
        "a": a,
        "tau_ns": tau * 1e9,
        "psrr_1k_db": -20 * math.log10(h),
        "dc_db": -20 * math.log10(abs(a)) if a else math.inf,
        "vin_step_mv": dvin * 1e3,
        "drift_before_uv": (vout0 - mean(t, vout, t_step - 2 * window, t_step - window)) * 1e6,
        "drift_after_uv": (vout1 - mean(t, vout, t_end - 2 * window, t_end - window)) * 1e6,
    }


def main():
    work = os.environ["SIGNOFF_DIR"]
    deck = open(os.path.join(ROOT, "benches", "psrr_chopped.sp")).read()
    body = deck.split("\n", 1)[1].replace("$ROOT", ROOT)
    for name in ("psrr_chopped_run.raw", "psrr_chopped_held.raw"):
        if os.path.exists(os.path.join(work, name)):
            os.remove(os.path.join(work, name))
    spice_run.run("psrr_chopped", body)

    found = {}
    for mode in ("run", "held"):
        wave = read_raw(os.path.join(work, f"psrr_chopped_{mode}.raw"))
        for key in ("time", "vout", "vin"):
            if key not in wave:
                raise KeyError(f"{key} is not in the {mode} waveforms")
        found[mode] = line_step(wave["time"], wave["vin"], wave["vout"])

    suffix = {"run": "", "held": "_held"}
    for mode, figs in found.items():
        for name in ("psrr_1k_db", "tau_ns", "dc_db", "vin_step_mv", "drift_before_uv",
                     "drift_after_uv"):
            print(f"{name}{suffix[mode]} = {figs[name]:.6g}")
    print(f"tau_ratio = {found['run']['tau_ns'] / found['held']['tau_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failure is a failed run, never a figure
        print(f"line_step: {exc}", file=sys.stderr)
        sys.exit(1)
