# ----------------------------------------------------------------------------------------------
# test_characteristics.py  the datasheet table's least, greatest, typical and mismatch
# ----------------------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import characteristics  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_summary_both_orders():
    points = [("tt", 1.2008), ("slow_cold", 1.1990), ("fast_hot", 1.2016)]
    for order in (points, points[::-1]):
        low, high, typical, samples = characteristics.summary(order)
        assert (low, high, typical, samples) == (1.1990, 1.2016, (1.2008, 1.2008), None)


def test_summary_keeps_samples_apart():
    points = [("tt vdd=1.6 sample 1", 0.40), ("tt vdd=1.6 sample 2", 0.01), ("tt vdd=1.6", 0.2)]
    low, high, typical, samples = characteristics.summary(points)
    assert (low, high, typical, samples) == (0.2, 0.2, (0.2, 0.2), (0.01, 0.40))


def test_table_from_values():
    values = characteristics.read_values(os.path.join(CASES, "characteristics_values.csv"))
    rows = [{"name": "psrr", "figure": "psrr.psrr_db", "min": 45, "unit": "dB", "about": "PSRR"}]
    text = characteristics.table(rows, values, "test run")
    assert "     - 50.9\n     - 54.71 to 55.16\n     - 55.16\n" in text
    assert "     - >= 45\n" in text


def test_missing_row_and_garbled_value_fail():
    values = characteristics.read_values(os.path.join(CASES, "characteristics_values.csv"))
    with pytest.raises(ValueError):
        characteristics.table([{"name": "iq", "figure": "iq.iq_ua", "max": 150}], values, "run")
    with pytest.raises(ValueError):
        characteristics.read_values(os.path.join(CASES, "characteristics_garbled.csv"))
    with pytest.raises(OSError):
        characteristics.read_values(os.path.join(CASES, "none.csv"))
