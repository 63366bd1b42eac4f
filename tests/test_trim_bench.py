"""Short tests of the trim bench's own measurement code (benches/trim_bench.py)."""
import os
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


def test_calibration_key_ignores_the_points_temp_and_vdd(monkeypatch, tmp_path):
    keys = []
    for temp, vdd in ((-40, 1.6), (125, 3.6)):
        _env(monkeypatch, tmp_path, HEAD.format(seed=3, temp=temp, vdd=vdd))
        keys.append(trim_bench.calibration_key(trim_bench.header(27, 3.3), "body\n"))
    assert keys[0] == keys[1]


def test_calibration_key_follows_seed_and_netlist(monkeypatch, tmp_path):
    net = _env(monkeypatch, tmp_path, HEAD.format(seed=3, temp=27, vdd=1.6))
    k3 = trim_bench.calibration_key(trim_bench.header(27, 3.3), "body\n")
    _env(monkeypatch, tmp_path, HEAD.format(seed=4, temp=27, vdd=1.6))
    k4 = trim_bench.calibration_key(trim_bench.header(27, 3.3), "body\n")
    assert k3 != k4
    net.write_text(".subckt x a b\nR1 a b 2k\n.ends\n")
    assert trim_bench.calibration_key(trim_bench.header(27, 3.3), "body\n") != k4


def test_header_without_vdd_line_fails(monkeypatch, tmp_path):
    _env(monkeypatch, tmp_path, ".temp 27\n")
    with pytest.raises(RuntimeError):
        trim_bench.header(27, 3.3)


def test_calibration_key_ignores_comment_lines(monkeypatch, tmp_path):
    _env(monkeypatch, tmp_path, "* slow_cold temp=-40 vdd=1.6\n" + HEAD.format(seed=1, temp=-40, vdd=1.6))
    a = trim_bench.calibration_key(trim_bench.header(27, 3.3), "body\n")
    _env(monkeypatch, tmp_path, "* slow_cold temp=125 vdd=3.6\n" + HEAD.format(seed=1, temp=125, vdd=3.6))
    assert trim_bench.calibration_key(trim_bench.header(27, 3.3), "body\n") == a
