#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# model_curves.py       the loop model's typical curves at one corner
# ----------------------------------------------------------------------------------------------
"""model_curves: the datasheet's typical curves from the real-number model (model/ldo_model.sv),
its parameters from block fits of the cells at this corner (benches/model_bench.py). DC VOUT at
every code comes from model/dc_tb.sv, the PSRR from model/psrr_tb.sv. Writes fits.csv, psrr.csv,
line.csv, load.csv and codes.csv in $SIGNOFF_DIR and prints the model's figures (model_*).
"""
import csv
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench  # noqa: E402
import spice_run  # noqa: E402

# ------------------------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------------------------
# Phase 2 alone: the two held phases gave the same parameters to 4 digits at every corner
PHASE = 2
FREQS = tuple(float(f"{10 ** (1 + n / 4):.4g}") for n in range(21))   # 10 Hz to 1 MHz
PSRR_VINS = (1.8, 3.6)
PSRR_LOADS = (0.0, 10e-3)
LINE_VINS = (1.6, 1.8, 2.4, 3.0, 3.6)
LINE_LOADS = (0.0, 10e-3)
LOAD_VINS = (1.8, 3.6)
LOADS = (0.0, 2.5e-3, 5e-3, 7.5e-3, 10e-3)
CODE_VIN = 3.3
CODE_LOAD = 1e-3
TEMPS = (-40.0, 27.0, 125.0)
CODES = tuple(range(-16, 16))
FIGURE_FREQS = {"10hz": 10.0, "1khz": 1e3, "100khz": 1e5}

# columns of each table
TABLES = {
    "psrr": ("vin_v", "load_ma", "freq_hz", "psrr_db"),
    "line": ("load_ma", "vin_v", "vout_v"),
    "load": ("vin_v", "load_ma", "vout_v"),
    "codes": ("temp_c", "code", "vout_v", "formula_v", "error_pct"),
}
FIT_KEYS = ("vin_v", "temp_c", "load_ma")

# ------------------------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------------------------
def write_table(path, columns, rows):
    with open(path, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(columns)
        for row in rows:
            if len(row) != len(columns):
                raise ValueError(f"{path}: row {row} does not fit {columns}")
            out.writerow([f"{float(v):.12g}" for v in row])


def read_table(path, columns):
    """Rows of a table as dicts of floats. A header other than columns, a short or long row,
    a value that is not a finite number or a table with no rows is an error."""
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or tuple(lines[0]) != tuple(columns):
        raise ValueError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        if len(line) != len(columns):
            raise ValueError(f"{path}:{n}: {len(line)} values, expected {len(columns)}")
        try:
            values = [float(v) for v in line]
        except ValueError:
            raise ValueError(f"{path}:{n}: not a number in {line}") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path}:{n}: not a finite number in {line}")
        rows.append(dict(zip(columns, values)))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def run_folder(out, corner):
    """The run folder of bench model_curves at a corner under a signoff --out folder."""
    folder = os.path.join(out, "spec", "model_curves", corner)
    if not os.path.isdir(folder):
        raise ValueError(f"no model_curves run at {corner} in {out}")
    return folder


# ------------------------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------------------------
DC_LINE = re.compile(r"^dc_tb: code (-?\d+) vout (\S+) vgate (\S+)$")


def parse_dc(text):
    """{code: VOUT} from a dc_tb log. Every code from -16 to 15 exactly once, finite values and
    the testbench's last line are required."""
    lines = [line.strip() for line in text.splitlines()]
    if "dc_tb: done" not in lines:
        raise ValueError("dc_tb stopped before its end")
    vout = {}
    for line in lines:
        if not line.startswith("dc_tb: code"):
            continue
        m = DC_LINE.match(line)
        if not m:
            raise ValueError(f"not a dc_tb code line: {line!r}")
        code = int(m.group(1))
        try:
            value = float(m.group(2))
        except ValueError:
            raise ValueError(f"VOUT is not a number: {line!r}") from None
        if code not in CODES or code in vout:
            raise ValueError(f"code {code} out of range or repeated")
        if not math.isfinite(value):
            raise ValueError(f"VOUT is not finite: {line!r}")
        vout[code] = value
    if len(vout) != len(CODES):
        raise ValueError(f"{len(vout)} codes, expected {len(CODES)}")
    return vout


def slope(points):
    """(y_last - y_first) / (x_last - x_first) of (x, y) points taken in order of x: the
    regulation between the ends of the range. Two points at one x are an error."""
    points = sorted(points)
    xs = [x for x, _ in points]
    if len(points) < 2 or len(set(xs)) != len(xs):
        raise ValueError(f"need two or more points at distinct x, got {points}")
    (x0, y0), (x1, y1) = points[0], points[-1]
    return (y1 - y0) / (x1 - x0)


def formula_vout(code, vref):
    return vref * 461 / (384 - code)


def code_error_pct(code, vout, vref):
    expected = formula_vout(code, vref)
    return 100 * (vout - expected) / expected


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def spread(values):
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values) - min(values)


def select(rows, **match):
    """The rows whose named columns equal the values given (to 1e-9)."""
    return [r for r in rows
            if all(math.isclose(r[k], v, rel_tol=1e-9, abs_tol=1e-12) for k, v in match.items())]


def least_psrr(rows, freq):
    """The least PSRR over the psrr table's rows at freq."""
    found = [r["psrr_db"] for r in select(rows, freq_hz=freq)]
    if not found:
        raise ValueError(f"no PSRR at {freq:g} Hz")
    return min(found)


def line_regulation(rows, load_ma):
    """mV/V from the line table at one load."""
    points = [(r["vin_v"], r["vout_v"]) for r in select(rows, load_ma=load_ma)]
    return 1e3 * slope(points)


def load_regulation(rows, vin):
    """mV/mA from the load table at one VIN."""
    points = [(r["load_ma"], r["vout_v"]) for r in select(rows, vin_v=vin)]
    return 1e3 * slope(points)


def temp_spread(rows, code=0):
    """mV, the spread of VOUT over the temperatures of the codes table at one code."""
    values = [r["vout_v"] for r in select(rows, code=code)]
    if len(values) < 2:
        raise ValueError(f"code {code} at {len(values)} temperature(s)")
    return 1e3 * spread(values)


# ------------------------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------------------------
DC_SOURCES = [os.path.join(ROOT, "model", "ldo_model.sv"),
              os.path.join(ROOT, "model", "dc_tb.sv")]


def run_dc(name, params, vdd, vref, load, work):
    """The model's DC VOUT at every code, {code: volts}, from dc_tb in Icarus."""
    vvp = os.path.join(work, name + ".vvp")
    log = os.path.join(work, name + ".log")
    settings = dict(params, VDD=vdd, VREF=vref, ILOAD=load)
    cmd = ["iverilog", "-g2012", "-s", "dc_tb", "-o", vvp]
    cmd += [f"-Pdc_tb.{k}={v!r}" for k, v in settings.items()]
    with open(log, "w") as f:
        for step in (cmd + DC_SOURCES, ["vvp", "-n", vvp]):
            rc = subprocess.run(step, cwd=work, stdout=f, stderr=subprocess.STDOUT).returncode
            if rc != 0:
                raise RuntimeError(f"{step[0]} failed on dc_tb (see {log})")
    try:
        return parse_dc(open(log).read())
    except ValueError as error:
        raise RuntimeError(f"{name}: {error} (see {log})") from None


def fit(vin, loads, temp, vref, prefix):
    """Block fits at VIN vin and each load (A), {load: parameters}; temp None keeps the
    corner's temperature."""
    head = spice_run.header(temp=temp, vdd=vin)
    params, _ = model_bench.block_fit(vin, vref, loads=loads, phases=(PHASE,), head=head,
                                      prefix=prefix)
    return {load: params[(PHASE, load)] for load in loads}


def tag(vin, temp=None):
    text = f"vin{vin:g}".replace(".", "v")
    return text if temp is None else f"{text}_t{temp:g}".replace("-", "m")


def main():
    work = os.environ["SIGNOFF_DIR"]
    vref = float(os.environ["SIGNOFF_VREF"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])

    # block fits
    fits = {}
    for vin in LINE_VINS:
        loads = LOADS if vin in LOAD_VINS else LINE_LOADS
        for load, params in fit(vin, loads, None, vref, tag(vin)).items():
            fits[(vin, corner_temp, load)] = params
    temps = sorted(set(TEMPS) | {corner_temp})
    for temp in temps:
        params = fit(CODE_VIN, (CODE_LOAD,), temp, vref, tag(CODE_VIN, temp))[CODE_LOAD]
        fits[(CODE_VIN, temp, CODE_LOAD)] = params
    names = sorted(next(iter(fits.values())))
    write_table(os.path.join(work, "fits.csv"), FIT_KEYS + tuple(names),
                [(v, t, i * 1e3, *(p[n] for n in names)) for (v, t, i), p in fits.items()])

    # DC points
    begin = time.time()
    dc = {}
    for (vin, temp, load), params in fits.items():
        name = f"dc_{tag(vin, temp)}_{load * 1e3:g}ma"
        dc[(vin, temp, load)] = run_dc(name, params, vin, vref, load, work)
    line = [(i * 1e3, v, dc[(v, corner_temp, i)][0]) for i in LINE_LOADS for v in LINE_VINS]
    load_rows = [(v, i * 1e3, dc[(v, corner_temp, i)][0]) for v in LOAD_VINS for i in LOADS]
    codes = [(t, k, dc[(CODE_VIN, t, CODE_LOAD)][k], formula_vout(k, vref),
              code_error_pct(k, dc[(CODE_VIN, t, CODE_LOAD)][k], vref))
             for t in temps for k in CODES]
    print(f"# DC runs: {time.time() - begin:.1f} s")

    # PSRR
    begin = time.time()
    psrr = []
    for vin in PSRR_VINS:
        for load in PSRR_LOADS:
            params = fits[(vin, corner_temp, load)]
            for freq in FREQS:
                name = f"psrr_{tag(vin)}_{load * 1e3:g}ma_{freq:g}hz"
                t, vi, vo = model_bench.read_samples(
                    model_bench.run_model(name, params, vin, vref, load, freq, work))
                psrr.append((vin, load * 1e3, freq,
                             model_bench.psrr_db(model_bench.ratio_at(t, vi, vo, freq))))
    print(f"# PSRR runs: {time.time() - begin:.1f} s")

    tables = {"psrr": psrr, "line": line, "load": load_rows, "codes": codes}
    for name, rows in tables.items():
        write_table(os.path.join(work, name + ".csv"), TABLES[name], rows)

    # figures, from the tables as written
    read = {name: read_table(os.path.join(work, name + ".csv"), TABLES[name]) for name in TABLES}
    for vin in PSRR_VINS:
        for load in PSRR_LOADS:
            case = select(read["psrr"], vin_v=vin, load_ma=load * 1e3)
            text = " / ".join(f"{least_psrr(case, f):.2f}" for f in FIGURE_FREQS.values())
            print(f"# PSRR at VIN {vin:g} V, {load * 1e3:g} mA: {text} dB at "
                  f"{' / '.join(FIGURE_FREQS)}")
    print("# every figure below is the model's (block fits at this corner), not a transistor run")
    for label, freq in FIGURE_FREQS.items():
        print(f"model_psrr_{label}_db = {least_psrr(read['psrr'], freq):.4f}")
    for load in LINE_LOADS:
        print(f"model_line_regulation_{load * 1e3:g}ma_mv_per_v = "
              f"{line_regulation(read['line'], load * 1e3):.4f}")
    for vin in LOAD_VINS:
        label = f"{vin:g}".replace(".", "v")
        print(f"model_load_regulation_{label}_mv_per_ma = "
              f"{load_regulation(read['load'], vin):.5f}")
    print(f"model_vout_temp_spread_mv = {temp_spread(read['codes']):.4f}")
    worst = largest_magnitude(r["error_pct"] for r in read["codes"])
    print(f"model_code_error_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as exc:
        print(f"model_curves: {exc}", file=sys.stderr)
        sys.exit(1)
