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
