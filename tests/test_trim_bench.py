# ------------------------------------------------------------------------------
# test_trim_bench.py  tests of the trim bench's readings
# ------------------------------------------------------------------------------
"""Short tests of the trim bench's own measurement code (benches/trim_bench.py)."""
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import trim_bench  # noqa: E402


def test_error_known_answer():
    # 1.188 V is 1 % low, 1.2144 V is 1.2 % high: a factor of 2 or a lost sign would show
    assert trim_bench.error_pct([1.188]) == pytest.approx(1.0, abs=1e-9)
    assert trim_bench.error_pct([1.2144]) == pytest.approx(1.2, abs=1e-9)


def test_error_takes_the_worst_in_both_orders():
    assert trim_bench.error_pct([1.2012, 1.194]) == pytest.approx(0.5, abs=1e-9)
    assert trim_bench.error_pct([1.194, 1.2012]) == pytest.approx(0.5, abs=1e-9)


def test_error_needs_a_value():
    with pytest.raises(ValueError):
        trim_bench.error_pct([])


def test_figures_reads_printed_lines():
    text = "Circuit: x\nvout_0ma_v = 1.2031\nnoise line\nvout_10ma_v = 1.1987\n"
    assert trim_bench.figures(text) == {"vout_0ma_v": 1.2031, "vout_10ma_v": 1.1987}


def test_figures_rejects_garbled_and_conflicting_values():
    with pytest.raises(ValueError):
        trim_bench.figures("vout_v = 1.2x\n")
    with pytest.raises(ValueError):
        trim_bench.figures("vout_v = 1.2\nvout_v = 1.3\n")


def _env(monkeypatch, tmp_path, header_text):
    head = tmp_path / "header.sp"
    head.write_text(header_text)
    net = tmp_path / "cells.spice"
    net.write_text(".subckt x a b\nR1 a b 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(head))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    return net


HEAD = ".lib m.lib mos_ss\n.option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n"


def test_header_without_vdd_line_fails(monkeypatch, tmp_path):
    _env(monkeypatch, tmp_path, ".temp 27\n")
    with pytest.raises(RuntimeError):
        trim_bench.header(27, 3.3)


def test_header_replaces_temp_and_vdd(monkeypatch, tmp_path):
    _env(monkeypatch, tmp_path, HEAD.format(seed=3, temp=-40, vdd=1.6))
    text = trim_bench.header(27, 3.3)
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text
    assert "-40" not in text and "1.6" not in text


def _bursts(deck):
    """(tck, [(start in us, periods)]) of the deck's clock bursts, the first from tck."""
    tck = float(re.search(r"tck=([\d.]+)u", deck).group(1))
    bursts = [(tck, int(re.search(r"ncl=(\d+)", deck).group(1)))]
    bursts += [(float(a), int(b)) for a, b in re.findall(r"tb\d=([\d.]+)u nb\d=(\d+)", deck)]
    return tck, bursts


def _check_windows(deck, n_windows):
    """Every reading window is 5 whole 50 ns periods, starts 0.75 us after its clock burst
    starts and ends with the burst (or the run); each burst starts a whole number of periods
    after the first. Returns the bursts and the windows' (start, end)."""
    tck, bursts = _bursts(deck)
    starts = [float(x) for x in re.findall(r"from=([\d.]+)u", deck)]
    ends = [float(x) for x in re.findall(r"to=([\d.]+)u", deck)]
    assert len(starts) == len(ends) == len(bursts) == n_windows
    run_end = float(re.search(r"tran 1n ([\d.]+)u", deck).group(1))
    for (a, b), (t0, n) in zip(zip(starts, ends), bursts):
        assert round((b - a) / 0.05, 6) == 5
        assert round(a - t0, 6) == 0.75
        assert round((t0 - tck) / 0.05, 6) == int(round((t0 - tck) / 0.05))
        assert b <= min(t0 + n * 0.05, run_end) + 1e-9
        assert b >= min(t0 + (n - 1) * 0.05, run_end) - 1e-9
    return bursts, list(zip(starts, ends))


def test_point_readings_cover_whole_periods_at_the_end_of_each_burst():
    # a swapped window or burst, or one shifted by half a period, would show
    deck = trim_bench.point_deck(3)
    bursts, _ = _check_windows(deck, 4)
    assert [b[0] for b in bursts] == [10.0, 14.0, 22.5, 26.5]
    assert ".param k2=3 " in deck


def test_code0_point_reads_each_load_once_over_whole_periods():
    # code 0: two bursts (0 mA from 10 us, 10 mA from 18.5 us), the windows as in the
    # four-burst run; the load edge falls between them, 6 us before the second burst; each
    # reading is printed for the trimmed and the untrimmed code
    deck = trim_bench.point_deck(0)
    bursts, windows = _check_windows(deck, 2)
    assert [b[0] for b in bursts] == [10.0, 18.5]
    tl1 = float(re.search(r"tl1=([\d.]+)u", deck).group(1))
    assert windows[0][1] < tl1 and round(bursts[1][0] - (tl1 + 1.0), 6) == 6.0
    assert re.search(r'"code0_0ma_v = \$&v0"', deck) and re.search(r'"trimmed_0ma_v = \$&v0"', deck)
    assert re.search(r'"code0_10ma_v = \$&v10"', deck)
    assert re.search(r'"trimmed_10ma_v = \$&v10"', deck)
    assert "k2=" not in deck


def test_point_deck_four_bursts_for_every_other_code():
    for code in (1, -1, 15, -16):
        deck = trim_bench.point_deck(code)
        assert [b[0] for b in _bursts(deck)[1]] == [10.0, 14.0, 22.5, 26.5]
        assert f".param k2={code} " in deck
