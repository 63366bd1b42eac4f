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
    p = model_bench.fit_blocks(pass_found, ea, 1.5e-4, 0, 2, 3.6, 1.0, 1.2, 2.7, 60e-6, 0.83,
                               0.002, 1e-6, {1: 50e-6, 2: 52e-6})
    # the model's Gm is the chopped one, not the held deck's ea_fb
    assert p["GM"] == 1.5e-4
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
    p = model_bench.fit_blocks(pass_found, ea, 1.5e-4, 0, 2, 1.8, 1.0, 1.2, 0.9, 60e-6, 0.83,
                               0.002, 1e-6, {1: 50e-6, 2: 52e-6})
    assert p["G_GND"] == pytest.approx(1.9e-7 - 6.8e-6)


@pytest.mark.parametrize("key,value", [("ea_gate", 1.9e-7), ("ea_fb", -2e-4), ("iea1", 0.0),
                                       ("gm", -1.5e-4)])
def test_fit_blocks_rejects_wrong_signs(key, value):
    pass_found, ea = block_figures()
    gm = 1.5e-4
    if key == "gm":
        gm = value
    else:
        ea[key] = value
    with pytest.raises(RuntimeError):
        model_bench.fit_blocks(pass_found, ea, gm, 0, 2, 3.6, 1.0, 1.2, 2.7, 60e-6, 0.83,
                               0.002, 1e-6, {1: 50e-6, 2: 52e-6})


# --- chopped Gm ---------------------------------------------------------------------------------
FCLK = 20e6
PERIOD = 1 / FCLK


def square(mean, swing, start, stop, edge=1e-9):
    """A square wave of the clock's period with 1 ns edges about mean (+-swing), sampled at
    every corner of its shape, over start..stop: (t, x). Its mean over whole periods is mean."""
    t, x = [], []
    n = 0
    while n * PERIOD < stop:
        base = n * PERIOD
        for dt, level in ((0, -1), (edge, 1), (PERIOD / 2, 1), (PERIOD / 2 + edge, -1)):
            if start <= base + dt <= stop:
                t.append(base + dt)
                x.append(mean + level * swing)
        n += 1
    if t[-1] < stop:
        phase = stop % PERIOD
        t.append(stop)
        x.append(mean + (swing if edge <= phase <= PERIOD / 2 else -swing))
    return t, x


def test_window_mean_known_answer():
    t, x = square(5e-6, 40e-6, 0.0, 2e-6)
    for start in (0.1e-6, 0.3137e-6, 0.5e-6):
        got = model_bench.window_mean(t, x, start, start + 10 * PERIOD, PERIOD)
        assert got == pytest.approx(5e-6, abs=1e-12)


def test_window_mean_refuses_a_cut_period():
    t, x = square(5e-6, 40e-6, 0.0, 2e-6)
    # 9.5 periods of this wave average to 7.1 uA, not 5 uA
    with pytest.raises(ValueError):
        model_bench.window_mean(t, x, 0.1e-6, 0.1e-6 + 9.5 * PERIOD, PERIOD)
    with pytest.raises(ValueError):
        model_bench.window_mean(t, x, 0.1e-6, 0.1e-6 + 0.5 * PERIOD, PERIOD)
    # a window past the last sample (a run that stopped)
    with pytest.raises(ValueError):
        model_bench.window_mean(t, x, 1.8e-6, 1.8e-6 + 10 * PERIOD, PERIOD)


def stepped_waves(gm, vfb_before=1.002, vfb_after=0.998, i_before=0.3e-6, swing=40e-6):
    """(t, current, vfb, iea1) of a chopped block run at the windows of gm_times, the current
    a square wave with its mean falling by gm times the VFB step."""
    step, first, second, stop = model_bench.gm_times(FCLK)
    i_after = i_before + gm * (vfb_after - vfb_before)
    t, up = square(0.0, swing, 0.0, stop)
    current = [(i_before if ti <= step else i_after) + u for ti, u in zip(t, up)]
    vfb = [(vfb_before if ti <= step else vfb_after) - 0.1 * u for ti, u in zip(t, up)]
    return t, current, vfb, [0.64] * len(t)


def write_waves(path, columns, header=model_bench.GM_COLUMNS):
    rows = ["  ".join(f"{v:.9e}" for v in row) for row in zip(*columns)]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    return str(path)


def test_gm_from_two_steps(tmp_path):
    # the step lies on a sample (the end of the first window)
    t, current, vfb, iea1 = stepped_waves(146.7e-6)
    path = write_waves(tmp_path / "gm.txt", (t, current, vfb, iea1))
    assert model_bench.chopped_gm(path, FCLK) == pytest.approx(146.7e-6, rel=1e-6)


def test_gm_sign_and_steps():
    assert model_bench.gm_from_steps((0.3e-6, 1.002), (-0.3e-6, 0.998)) == pytest.approx(150e-6)
    # the windows in the other order give the same Gm
    assert model_bench.gm_from_steps((-0.3e-6, 0.998), (0.3e-6, 1.002)) == pytest.approx(150e-6)
    # the current rising as VFB falls is a sign error
    with pytest.raises(ValueError):
        model_bench.gm_from_steps((-0.3e-6, 1.002), (0.3e-6, 0.998))
    with pytest.raises(ValueError):
        model_bench.gm_from_steps((0.3e-6, 1.0), (-0.3e-6, 1.0))


def test_gm_ratio_both_orders():
    assert model_bench.gm_ratio(146.7e-6, 199.3e-6) == pytest.approx(0.73608, rel=1e-4)
    assert model_bench.gm_ratio(199.3e-6, 146.7e-6) == pytest.approx(1.35855, rel=1e-4)
    with pytest.raises(ValueError):
        model_bench.gm_ratio(146.7e-6, 0.0)
    gains = {0.0: (120e-6, 200e-6), 10e-3: (150e-6, 190e-6)}
    assert model_bench.least_ratio(gains) == (0.0, 120e-6, 200e-6, pytest.approx(0.6))
    reverse = dict(reversed(list(gains.items())))
    assert model_bench.least_ratio(reverse) == (0.0, 120e-6, 200e-6, pytest.approx(0.6))
    with pytest.raises(ValueError):
        model_bench.least_ratio({})


def test_chopped_gm_refuses_bad_output(tmp_path):
    t, current, vfb, iea1 = stepped_waves(146.7e-6)
    with pytest.raises(OSError):
        model_bench.chopped_gm(str(tmp_path / "none.txt"), FCLK)
    with pytest.raises(ValueError):
        model_bench.chopped_gm(write_waves(tmp_path / "names.txt", (t, current, vfb, iea1),
                                           ("time", "i(vcg)", "v(vout)", "v(xc.iea1)")), FCLK)
    garbled = tmp_path / "garbled.txt"
    write_waves(garbled, (t, current, vfb, iea1))
    lines = garbled.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        model_bench.chopped_gm(str(garbled), FCLK)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:40] + [lines[41].rsplit(None, 1)[0]] + lines[42:]))
    with pytest.raises(ValueError):
        model_bench.chopped_gm(str(short), FCLK)
    # a run that stopped before the second window
    cut = [c[:len(t) // 2] for c in (t, current, vfb, iea1)]
    with pytest.raises(ValueError):
        model_bench.chopped_gm(write_waves(tmp_path / "cut.txt", cut), FCLK)
    # the bias in its zero-current state
    with pytest.raises(ValueError):
        model_bench.chopped_gm(write_waves(tmp_path / "off.txt", (t, current, vfb,
                                                                  [0.01] * len(t))), FCLK)


def test_ea_deck_reads_iea1_from_the_sweep():
    lines = model_bench.ea_ac_deck(1.2005, 3.6, 1.0, 1, 2.85).splitlines()
    assert "op" not in lines
    start = lines.index("let iea1 = 0")
    assert lines[start + 1] == "meas dc iea1 find v(xefb.iea1) at=$&vfb0"
    assert lines.index("meas dc vfb0 when i(vefb_g)=0") < start < lines.index("ac lin 1 10 10")


def test_gm_deck_steps_about_the_center():
    deck = model_bench.gm_deck(1.2005, 3.6, 1.0, 2.85, 1.001, 384 / 461, FCLK, "gm.txt")
    step, first, second, stop = model_bench.gm_times(FCLK)
    assert first == pytest.approx((1.2e-6, 1.7e-6)) and second == pytest.approx((2.4e-6, 2.9e-6))
    high, low = (1.001 + 2e-3) / (384 / 461), (1.001 - 2e-3) / (384 / 461)
    assert f"PWL(0 {high!r} {step!r} {high!r} {step + 1e-9!r} {low!r})" in deck
    assert f"PULSE(0 {{vclk}} 1.005e-06 1n 1n {PERIOD / 2 - 1e-9!r} {PERIOD!r})" in deck
    assert "wrdata gm.txt i(vcg) v(vfb) v(xc.iea1)" in deck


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
