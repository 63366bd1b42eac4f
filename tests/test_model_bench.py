# ----------------------------------------------------------------------------------------------
# test_model_bench.py   the model bench's fits, amplitudes and the model's PSRR
# ----------------------------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import model_bench  # noqa: E402

# the model's parameters at tt, VIN 3.6 V, no load (one run of the model bench)
PARAMS = {"GM": 199.684e-6, "G_GND": 173.42e-9, "G_VIN": 17.755e-9, "CC": 40.005e-12,
          "VOS": 0.0,
          "VIN0": 3.6, "VGATE0": 2.722, "GM_P": 1.4127e-3, "GDS_P": 4.892e-6,
          "CGS": 2.454e-12, "CGD": 0.417e-12, "VSG0": 0.85, "CL": 100e-12, "I_BLEED": 50e-6,
          "G_DIV": 0.8e-6, "BETA0": 384 / 461, "BETA_STEP": 1 / 461}


def sine(freq, amp, phase=0.0, offset=0.0, periods=3, steps=400, harmonic=0.0):
    t = [n / (freq * steps) for n in range(periods * steps)]
    x = [offset + amp * math.sin(2 * math.pi * freq * ti + phase)
         + harmonic * math.sin(4 * math.pi * freq * ti) for ti in t]
    return t, x


# --- amplitudes ---------------------------------------------------------------------------------
def test_ratio_known_answer():
    t, vin = sine(10.0, 1e-3, offset=3.6)
    _, vout = sine(10.0, 1e-6, phase=1.0, offset=1.2, harmonic=5e-7)
    assert model_bench.psrr_db(model_bench.ratio_at(t, vin, vout, 10.0)) == pytest.approx(60, abs=1e-6)


def test_ratio_factor_two_and_sign():
    t, vin = sine(1e3, 1e-3)
    _, vout = sine(1e3, 2e-6, phase=math.pi)
    assert model_bench.psrr_db(model_bench.ratio_at(t, vin, vout, 1e3)) == pytest.approx(
        60 - 20 * math.log10(2), abs=1e-6)
    # VIN and VOUT swapped gives a negative PSRR, not the same figure
    assert model_bench.psrr_db(model_bench.ratio_at(t, vout, vin, 1e3)) == pytest.approx(
        -(60 - 20 * math.log10(2)), abs=1e-6)


def test_ratio_needs_whole_periods_and_even_steps():
    t, vin = sine(10.0, 1e-3)
    _, vout = sine(10.0, 1e-6)
    with pytest.raises(ValueError):
        model_bench.ratio_at(t[:-37], vin[:-37], vout[:-37], 10.0)
    bent = list(t)
    bent[5] += 0.3 * (t[1] - t[0])
    with pytest.raises(ValueError):
        model_bench.ratio_at(bent, vin, vout, 10.0)
    with pytest.raises(ValueError):
        model_bench.ratio_at(t, [3.6] * len(t), vout, 10.0)
    with pytest.raises(ValueError):
        model_bench.psrr_db(0.0)


def test_read_samples(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{n * 1e-6:.6e} 3.6 1.2\n" for n in range(20)))
    t, vin, vout = model_bench.read_samples(str(good))
    assert len(t) == 20 and vin[3] == 3.6 and vout[3] == 1.2
    bad = tmp_path / "bad.txt"
    bad.write_text("0 3.6 1.2\n1e-6 3.6\n" * 10)
    with pytest.raises(ValueError):
        model_bench.read_samples(str(bad))
    short = tmp_path / "short.txt"
    short.write_text("0 3.6 1.2\n")
    with pytest.raises(ValueError):
        model_bench.read_samples(str(short))
    with pytest.raises(OSError):
        model_bench.read_samples(str(tmp_path / "none.txt"))


def test_worst_error_both_orders():
    assert model_bench.worst_error([(60.0, 59.5), (55.0, 58.0)]) == pytest.approx(3.0)
    assert model_bench.worst_error([(55.0, 58.0), (60.0, 59.5)]) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        model_bench.worst_error([])


# --- fits ---------------------------------------------------------------------------------------
def divider_figures(**change):
    found = {"beta_c0": 384 / 461, "beta_cp15": 369 / 461, "beta_cm16": 400 / 461,
             "idiv_c0": 1e-6, "irest_p1": 50e-6, "irest_p2": 52e-6, "iea1_p1": 0.64,
             "iea1_p2": 0.64}
    found.update(change)
    return found


def test_fit_divider():
    beta0, step, g_div, irest = model_bench.fit_divider(divider_figures(), 1.2, 1.0)
    assert beta0 == pytest.approx(384 / 461)
    assert step == pytest.approx(1 / 461)
    assert g_div == pytest.approx(1e-6 / 1.2)
    assert irest == {1: 50e-6, 2: 52e-6}
    # codes +15 and -16 swapped: the step comes out negative
    with pytest.raises(RuntimeError):
        model_bench.fit_divider(divider_figures(beta_cp15=400 / 461, beta_cm16=369 / 461),
                                1.2, 1.0)
    with pytest.raises(RuntimeError):
        model_bench.fit_divider(divider_figures(iea1_p2=0.01), 1.2, 1.0)
    found = divider_figures()
    del found["idiv_c0"]
    with pytest.raises(RuntimeError):
        model_bench.fit_divider(found, 1.2, 1.0)


def block_figures():
    pass_found = {"gm_p_0": 1.4e-3, "gds_p_0": 5e-6, "cgg_p_0": 2.9e-12, "cgd_p_0": 0.4e-12,
                  "cc": 40e-12, "cl": 100e-12}
    ea = {"iea1": 0.64, "vfb0": 1.0021, "ea_fb": 2e-4, "ea_gate": -1.9e-7, "ea_vin": 1.8e-8}
    return pass_found, ea


def test_fit_blocks_takes_conductances_apart():
    pass_found, ea = block_figures()
    p = model_bench.fit_blocks(pass_found, ea, 0, 2, 3.6, 1.0, 1.2, 2.7, 60e-6, 0.83, 0.002,
                               1e-6, {1: 50e-6, 2: 52e-6})
    assert p["G_VIN"] == pytest.approx(1.8e-8)
    assert p["G_GND"] == pytest.approx(1.9e-7 - 1.8e-8)
    assert p["CGS"] == pytest.approx(2.5e-12)
    assert p["I_BLEED"] == 52e-6
    assert p["VOS"] == pytest.approx(2.1e-3)
    # VSG0 from I = gm_p (VSG - VSG0) + gds_p VSD at the operating point
    assert 1.4e-3 * (0.9 - p["VSG0"]) + 5e-6 * 2.4 == pytest.approx(60e-6)


def test_fit_blocks_keeps_a_negative_part():
    pass_found, ea = block_figures()
    ea["ea_vin"] = 6.8e-6
    p = model_bench.fit_blocks(pass_found, ea, 0, 2, 1.8, 1.0, 1.2, 0.9, 60e-6, 0.83, 0.002,
                               1e-6, {1: 50e-6, 2: 52e-6})
    assert p["G_GND"] == pytest.approx(1.9e-7 - 6.8e-6)


@pytest.mark.parametrize("key,value", [("ea_gate", 1.9e-7), ("ea_fb", -2e-4), ("iea1", 0.0)])
def test_fit_blocks_rejects_wrong_signs(key, value):
    pass_found, ea = block_figures()
    ea[key] = value
    with pytest.raises(RuntimeError):
        model_bench.fit_blocks(pass_found, ea, 0, 2, 3.6, 1.0, 1.2, 2.7, 60e-6, 0.83, 0.002,
                               1e-6, {1: 50e-6, 2: 52e-6})


# --- the model in Icarus against its equations solved by hand -----------------------------------
def analytic_psrr_db(p, freq, beta):
    s = 2j * math.pi * freq
    c1 = p["CC"] + p["CGD"]
    a11 = s * (c1 + p["CGS"]) + p["G_GND"] + p["G_VIN"]
    a12 = -(s * c1 + p["GM"] * beta)
    b1 = s * p["CGS"] + p["G_VIN"]
    a21 = p["GM_P"] - s * c1
    a22 = s * (p["CL"] + c1) + p["GDS_P"] + p["G_DIV"]
    b2 = p["GM_P"] + p["GDS_P"]
    vout = (a11 * b2 - a21 * b1) / (a11 * a22 - a12 * a21)
    return -20 * math.log10(abs(vout))


@pytest.mark.parametrize("freq", [10.0, 1e3])
def test_model_psrr_matches_its_equations(tmp_path, freq):
    out = model_bench.run_model("t", PARAMS, 3.6, 1.0, 0.0, freq, str(tmp_path))
    t, vin, vout = model_bench.read_samples(out)
    got = model_bench.psrr_db(model_bench.ratio_at(t, vin, vout, freq))
    assert got == pytest.approx(analytic_psrr_db(PARAMS, freq, 384 / 461), abs=0.05)


def test_model_refuses_an_unset_parameter(tmp_path):
    params = dict(PARAMS)
    del params["G_GND"]
    with pytest.raises(RuntimeError):
        model_bench.run_model("t", params, 3.6, 1.0, 0.0, 10.0, str(tmp_path))
