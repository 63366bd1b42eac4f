# ----------------------------------------------------------------------------------------------
# test_model_curves.py  the model record's tables, slopes and code errors
# ----------------------------------------------------------------------------------------------
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "records"))
import model_curves as mc  # noqa: E402

# the model's parameters at tt, VIN 1.6 V, 10 mA (one run of the model_curves bench)
PARAMS = {"GM": 174.64e-6, "G_GND": 80.69724e-9, "G_VIN": -9.74534e-9, "CC": 40.0049e-12,
          "VOS": -0.049e-3, "VIN0": 1.6, "VGATE0": 0.625419, "GM_P": 51.5703e-3,
          "GDS_P": 2.40546e-3, "CGS": 4.241066e-12, "CGD": 0.554354e-12, "VSG0": 0.7981619755,
          "CL": 100.042e-12, "I_BLEED": 41.0508e-6, "G_DIV": 14.79066377e-6,
          "BETA0": 0.832968, "BETA_STEP": 0.002169225806}


def case(name):
    return os.path.join(CASES, "model_curves_" + name)


def table(name, kind):
    return mc.read_table(case(name), mc.TABLES[kind])


# --- dc_tb logs ---------------------------------------------------------------------------------
def test_parse_dc_known_answer():
    vout = mc.parse_dc(open(case("dc.log")).read())
    assert sorted(vout) == list(range(-16, 16))
    assert vout[0] == pytest.approx(461 / 384 * 1.001, abs=1e-9)
    assert vout[5] == pytest.approx(461 / 379 * 0.998, abs=1e-9)
    assert vout[-16] < vout[15]


@pytest.mark.parametrize("name", ["dc_cut.log", "dc_missing.log", "dc_repeated.log",
                                  "dc_garbled.log"])
def test_parse_dc_refuses(name):
    with pytest.raises(ValueError):
        mc.parse_dc(open(case(name)).read())


def test_parse_dc_refuses_an_empty_log():
    with pytest.raises(ValueError):
        mc.parse_dc("")
    with pytest.raises(ValueError):
        mc.parse_dc("dc_tb: done\n")


# --- tables -------------------------------------------------------------------------------------
def test_read_table_known_answer():
    rows = table("line.csv", "line")
    assert len(rows) == 10
    assert rows[4] == {"load_ma": 0.0, "vin_v": 3.6, "vout_v": 1.201}


@pytest.mark.parametrize("name", ["line_header.csv", "line_short.csv", "line_garbled.csv",
                                  "line_nan.csv", "line_empty.csv"])
def test_read_table_refuses(name):
    with pytest.raises(ValueError):
        table(name, "line")


def test_read_table_missing_file():
    with pytest.raises(OSError):
        table("none.csv", "line")


def test_table_round_trip(tmp_path):
    path = str(tmp_path / "t.csv")
    mc.write_table(path, mc.TABLES["load"], [(1.8, 2.5, 1.200612345678), (3.6, 0, 1.2012)])
    rows = mc.read_table(path, mc.TABLES["load"])
    assert rows[0]["vout_v"] == pytest.approx(1.200612345678, abs=1e-11)
    assert rows[1]["vin_v"] == 3.6
    with pytest.raises(ValueError):
        mc.write_table(path, mc.TABLES["load"], [(1.8, 2.5)])


def test_run_folder(tmp_path):
    folder = tmp_path / "spec" / "model_curves" / "tt"
    folder.mkdir(parents=True)
    assert mc.run_folder(str(tmp_path), "tt") == str(folder)
    with pytest.raises(ValueError):
        mc.run_folder(str(tmp_path), "fast_hot")


# --- regulation ---------------------------------------------------------------------------------
def test_line_regulation_known_answer():
    rows = table("line.csv", "line")
    assert mc.line_regulation(rows, 0.0) == pytest.approx(0.5, abs=1e-6)
    assert mc.line_regulation(rows, 10.0) == pytest.approx(-0.25, abs=1e-6)
    with pytest.raises(ValueError):
        mc.line_regulation(rows, 5.0)


def test_load_regulation_known_answer():
    rows = table("load.csv", "load")
    assert mc.load_regulation(rows, 1.8) == pytest.approx(-0.03, abs=1e-7)
    # rows of VIN 3.6 V are listed from the highest load down
    assert mc.load_regulation(rows, 3.6) == pytest.approx(-0.05, abs=1e-7)


def test_slope_order_sign_and_points():
    up = [(1.6, 1.2), (2.6, 1.2005), (3.6, 1.201)]
    assert mc.slope(up) == pytest.approx(0.5e-3)
    assert mc.slope(list(reversed(up))) == pytest.approx(0.5e-3)
    assert mc.slope([(x, 2.4 - y) for x, y in up]) == pytest.approx(-0.5e-3)
    with pytest.raises(ValueError):
        mc.slope([(1.6, 1.2)])
    with pytest.raises(ValueError):
        mc.slope([(1.6, 1.2), (1.6, 1.3), (3.6, 1.2)])


def test_least_psrr_takes_the_least_in_either_order():
    rows = table("psrr.csv", "psrr")
    assert mc.least_psrr(rows, 1e3) == pytest.approx(54.71)
    assert mc.least_psrr(list(reversed(rows)), 1e3) == pytest.approx(54.71)
    assert mc.least_psrr(rows, 10.0) == pytest.approx(59.89)
    with pytest.raises(ValueError):
        mc.least_psrr(rows, 1e6)


# --- codes --------------------------------------------------------------------------------------
def test_formula_ends():
    assert mc.formula_vout(0, 1.0) == pytest.approx(461 / 384)
    assert mc.formula_vout(-16, 1.0) == pytest.approx(461 / 400)
    assert mc.formula_vout(15, 1.0) == pytest.approx(461 / 369)
    assert mc.formula_vout(15, 0.5) == pytest.approx(0.5 * 461 / 369)


def test_code_error_known_answer():
    assert mc.code_error_pct(5, 461 / 379 * 1.002, 1.0) == pytest.approx(0.2)
    assert mc.code_error_pct(-5, 461 / 389 * 0.999, 1.0) == pytest.approx(-0.1)
    # the formula of code +5 taken for code -5 is 2.6 % off, not 0
    assert mc.code_error_pct(-5, 461 / 379, 1.0) == pytest.approx(100 * (389 / 379 - 1))


def test_codes_table_errors_agree_with_the_formula():
    for r in table("codes.csv", "codes"):
        assert r["formula_v"] == pytest.approx(mc.formula_vout(int(r["code"]), 1.0), abs=1e-9)
        got = mc.code_error_pct(int(r["code"]), r["vout_v"], 1.0)
        assert got == pytest.approx(r["error_pct"], abs=1e-6)


def test_worst_code_error_and_temperature_spread():
    rows = table("codes.csv", "codes")
    errors = [r["error_pct"] for r in rows]
    assert mc.largest_magnitude(errors) == pytest.approx(-0.09)
    assert mc.largest_magnitude(list(reversed(errors))) == pytest.approx(-0.09)
    assert mc.largest_magnitude([0.02, -0.01]) == pytest.approx(0.02)
    assert mc.temp_spread(rows) == pytest.approx(1e3 * 461 / 384 * 0.0005, abs=1e-6)
    assert mc.temp_spread(list(reversed(rows))) == pytest.approx(1e3 * 461 / 384 * 0.0005,
                                                                 abs=1e-6)
    with pytest.raises(ValueError):
        mc.temp_spread(rows[:3])
    with pytest.raises(ValueError):
        mc.largest_magnitude([])


# --- the model's DC point in Icarus against its equations solved by hand ------------------------
def analytic_dc(p, vin, vref, load, code):
    beta = p["BETA0"] - code * p["BETA_STEP"]
    a11 = p["G_GND"] + p["G_VIN"]
    a12 = -p["GM"] * beta
    b1 = (-p["GM"] * (vref + p["VOS"]) + p["G_VIN"] * vin + p["G_GND"] * p["VGATE0"]
          - p["G_VIN"] * (p["VIN0"] - p["VGATE0"]))
    a21 = p["GM_P"]
    a22 = p["GDS_P"] + p["G_DIV"]
    b2 = p["GM_P"] * (vin - p["VSG0"]) + p["GDS_P"] * vin - load - p["I_BLEED"]
    return (a11 * b2 - a21 * b1) / (a11 * a22 - a12 * a21)


@pytest.mark.parametrize("vin,load", [(1.6, 10e-3), (1.7, 5e-3)])
def test_dc_tb_matches_the_equations(tmp_path, vin, load):
    vout = mc.run_dc("t", PARAMS, vin, 1.0, load, str(tmp_path))
    for code in (-16, 0, 7, 15):
        assert vout[code] == pytest.approx(analytic_dc(PARAMS, vin, 1.0, load, code), abs=1e-8)
    assert vout[0] == pytest.approx(1.0 / PARAMS["BETA0"], abs=1e-3)


def test_dc_tb_refuses_an_unset_parameter(tmp_path):
    params = dict(PARAMS)
    del params["GM_P"]
    with pytest.raises(RuntimeError):
        mc.run_dc("t", params, 3.6, 1.0, 0.0, str(tmp_path))


# --- the plot script's reading of the run folders (no matplotlib) -------------------------------
def plots():
    import model_plots
    return model_plots


def run_tree(root, corner, tables):
    folder = root / "spec" / "model_curves" / corner
    folder.mkdir(parents=True)
    for kind, name in tables.items():
        (folder / f"{kind}.csv").write_text(open(case(name)).read())
    return folder


CASE_TABLES = {"psrr": "psrr.csv", "line": "line.csv", "load": "load.csv", "codes": "codes.csv"}


def test_read_runs_known_answer(tmp_path):
    run_tree(tmp_path / "a", "tt", CASE_TABLES)
    run_tree(tmp_path / "b", "fast_hot", CASE_TABLES)
    runs, newest = plots().read_runs([f"tt={tmp_path / 'a'}", f"fast_hot={tmp_path / 'b'}"])
    assert list(runs) == ["tt", "fast_hot"]
    assert mc.load_regulation(runs["fast_hot"]["load"], 3.6) == pytest.approx(-0.05, abs=1e-7)
    assert newest > 0


def test_read_runs_refuses(tmp_path):
    run_tree(tmp_path / "a", "tt", CASE_TABLES)
    run_tree(tmp_path / "c", "tt", dict(CASE_TABLES, line="line_garbled.csv"))
    run_tree(tmp_path / "d", "tt", {k: v for k, v in CASE_TABLES.items() if k != "codes"})
    model_plots = plots()
    for pairs in ([f"{tmp_path / 'a'}"], [f"tt={tmp_path / 'a'}", f"tt={tmp_path / 'a'}"],
                  [f"slow_cold={tmp_path / 'a'}"], []):
        with pytest.raises(ValueError):
            model_plots.read_runs(pairs)
    with pytest.raises(ValueError):
        model_plots.read_runs([f"tt={tmp_path / 'c'}"])
    with pytest.raises(OSError):
        model_plots.read_runs([f"tt={tmp_path / 'd'}"])


def test_record_names_each_plot(tmp_path):
    path = tmp_path / "model_curves.txt"
    plots().write_record(str(path), ["tt", "fast_hot"], 0.0, "0123456789ab")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("Generated by records/model_plots.py")
    rows = [line for line in lines if line.startswith("doc/")]
    assert [r.split()[0] for r in rows] == ["doc/psrr_model.png", "doc/regulation_model.png",
                                            "doc/codes_model.png"]
    assert all("make record-model" in r and "tt fast_hot" in r and "1970-01-01 00:00" in r
               and r.endswith("0123456789ab") for r in rows)
