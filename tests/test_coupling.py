# ------------------------------------------------------------------------------
# test_coupling.py  tests of the pair coupling record
# ------------------------------------------------------------------------------
"""layout/coupling.py: pair capacitance, asymmetry and its net, and its refusals."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "coupling.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("coupling", SCRIPT)
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)


def load(name):
    return coupling.read((CASES / name).read_text(), "ea")


def run(name):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), "ea"],
                          capture_output=True, text=True)


def summary(stdout):
    rows = {}
    lines = stdout.splitlines()
    start = lines.index(next(line for line in lines if line.startswith("pair ") and "between" in line))
    for line in lines[start + 1:]:
        name, between, asymmetry, net = line.split()
        rows[name] = (float(between), float(asymmetry), net)
    return rows


# symmetric case

def test_symmetric_pairs_give_zero():
    result = run("coupling_symmetric.spice")
    assert result.returncode == 0, result.stderr
    rows = summary(result.stdout)
    assert set(rows) == {"/".join(pair) for pair in coupling.PAIRS}
    for name, (_, asymmetry, _) in rows.items():
        assert asymmetry == 0.0, name
    assert rows["DA/DB"][0] == pytest.approx(1.5)
    assert rows["INA/INB"][0] == pytest.approx(0.7)


# asymmetric case, both member orders

@pytest.mark.parametrize("name", ["coupling_asymmetric.spice", "coupling_mirrored.spice"])
def test_one_sided_coupling_is_named(name):
    caps, nets = load(name)
    for first, second in (("INA", "INB"), ("INB", "INA")):
        record = coupling.pair_record(caps, nets, first, second)
        assert record["between"] == pytest.approx(11.2e-15)
        other, _, _, diff = record["worst"]
        assert other == "N1"
        assert diff == pytest.approx(7.3e-15)
        gnd = next(row for row in record["rows"] if row[0] == "GND")
        assert gnd[3] == pytest.approx(1e-15)


@pytest.mark.parametrize("name", ["coupling_asymmetric.spice", "coupling_mirrored.spice"])
def test_worst_net_wins_whichever_member_is_larger(name):
    caps, nets = load(name)
    for first, second in (("DA", "DB"), ("DB", "DA")):
        record = coupling.pair_record(caps, nets, first, second)
        assert record["between"] == pytest.approx(17.3e-15)
        other, _, _, diff = record["worst"]
        assert (other, diff) == ("GATE", pytest.approx(4e-15))
        vin = next(row for row in record["rows"] if row[0] == "VIN")
        assert vin[3] == pytest.approx(2.5e-15)


def test_cli_prints_the_known_figures():
    result = run("coupling_asymmetric.spice")
    assert result.returncode == 0, result.stderr
    rows = summary(result.stdout)
    assert rows["INA/INB"] == (pytest.approx(11.2), pytest.approx(7.3), "N1")
    assert rows["DA/DB"] == (pytest.approx(17.3), pytest.approx(4.0), "GATE")
    assert rows["DC/DD"] == (pytest.approx(1.0), 0.0, "-")


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.002p", 2e-15),
                                          ("3F", 3e-15), ("1meg", 1e6)])
def test_values(text, farads):
    assert coupling.value(text) == pytest.approx(farads)


# refusals

@pytest.mark.parametrize("name, message", [
    ("coupling_no_snb.spice", "net SNB is not in the netlist"),
    ("coupling_garbled.spice", "capacitor needs two nets and a value"),
    ("coupling_bad_unit.spice", "no value in '11q'"),
])
def test_bad_netlists_fail(name, message):
    result = run(name)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.spice" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (".subckt other A B\nC1 A B 1f\n.ends other\n", "no subcircuit ea"),
    (".subckt ea A B\nX1 A B A B sg13_hv_nmos w=1u l=1u\n.ends ea\n", "no coupling capacitor"),
    (".subckt ea A B\nC1 A B 1f\nQ1 A B A npn13G2\n.ends ea\n", "unknown element"),
    (".subckt ea A B\nC1 A B 1f\n", "has no .ends"),
    (".subckt ea A B\nC1 A B -1f\n.ends ea\n", "negative capacitance"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(coupling.NetlistError, match=message):
        coupling.read(text, "ea")
