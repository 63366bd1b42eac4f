# ----------------------------------------------------------------------------------------------
# test_line_step.py     the line step's a, tau and PSRR on known answers
# ----------------------------------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import line_step  # noqa: E402
from stress import number  # noqa: E402

TIMES = {"t_step": 9e-6, "t_end": 15e-6, "window": 1e-6}

FCLK = 20e6


def response(a, tau, ripple=0.0, dvin=0.05, points=60001):
    """VIN ramps by dvin over 9-11 us; VOUT = 1.2 + a (VIN - VIN0) + tau dVIN/dt, with a
    square ripple at the clock frequency (whole periods in every window)."""
    t = np.linspace(0, 15e-6, points)
    vin = 1.75 + dvin * np.clip((t - 9e-6) / 2e-6, 0, 1)
    slope = np.where((t > 9e-6) & (t < 11e-6), dvin / 2e-6, 0.0)
    square = ripple * np.sign(np.sin(2 * math.pi * FCLK * t + 0.1))
    vout = 1.2 + a * (vin - 1.75) + tau * slope + square
    return t, vin, vout


def expected_psrr(a, tau):
    return -20 * math.log10(math.hypot(a, 2 * math.pi * 1e3 * tau))


@pytest.mark.parametrize("a, tau", [(1e-3, 5e-7), (-1e-3, 5e-7), (2e-3, -2.5e-7), (0.0, 1e-6)])
def test_known_a_and_tau(a, tau):
    found = line_step.line_step(*response(a, tau), **TIMES)
    assert found["a"] == pytest.approx(a, abs=2e-6)
    assert found["tau_ns"] == pytest.approx(tau * 1e9, rel=2e-3)
    assert found["psrr_1k_db"] == pytest.approx(expected_psrr(a, tau), abs=0.02)
    assert found["vin_step_mv"] == pytest.approx(50, rel=1e-6)


def test_ripple_over_whole_periods_cancels():
    found = line_step.line_step(*response(1e-3, 5e-7, ripple=2e-3), **TIMES)
    assert found["tau_ns"] == pytest.approx(500, rel=0.01)
    assert abs(found["drift_before_uv"]) < 5 and abs(found["drift_after_uv"]) < 5


def test_tau_doubled_is_6_db_lower():
    one = line_step.line_step(*response(0.0, 5e-7), **TIMES)["psrr_1k_db"]
    two = line_step.line_step(*response(0.0, 1e-6), **TIMES)["psrr_1k_db"]
    assert one - two == pytest.approx(20 * math.log10(2), abs=0.01)


def test_drift_is_signed():
    t, vin, vout = response(1e-3, 5e-7)
    vout = vout + 1e-3 * t / 15e-6
    found = line_step.line_step(t, vin, vout, **TIMES)
    assert found["drift_before_uv"] == pytest.approx(1e-3 / 15 * 1e6, rel=0.01)
    assert found["drift_after_uv"] > 0


def test_no_step_fails():
    t, vin, vout = response(1e-3, 5e-7, dvin=0.0)
    with pytest.raises(ValueError, match="no step"):
        line_step.line_step(t, vin, vout, **TIMES)


def test_run_shorter_than_windows_fails():
    t, vin, vout = response(1e-3, 5e-7)
    keep = t < 12e-6
    with pytest.raises(ValueError, match="outside the run"):
        line_step.line_step(t[keep], vin[keep], vout[keep], **TIMES)


def test_time_going_back_fails():
    t, vin, vout = response(1e-3, 5e-7)
    t = t.copy()
    t[100] = t[99] - 1e-12
    with pytest.raises(ValueError, match="not increasing"):
        line_step.line_step(t, vin, vout, **TIMES)


def test_timing_matches_the_deck():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    deck = open(os.path.join(root, "benches", "psrr_chopped.sp")).read()
    step = re.search(r"(?m)^\.param tls=(\S+)", deck)
    stops = re.findall(r"(?m)^tran \S+ (\S+)", deck)
    assert step and len(stops) == 2
    assert number(step.group(1)) == pytest.approx(line_step.T_STEP)
    assert [number(s) for s in stops] == [pytest.approx(line_step.T_END)] * 2
