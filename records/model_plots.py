#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# model_plots.py        the loop model's curves as the datasheet's plots
# ----------------------------------------------------------------------------------------------
"""Plots the tables of model_curves runs (records/model_curves.py) into doc/: psrr_model.png,
regulation_model.png and codes_model.png, and writes doc/model_curves.txt with the runs behind
them. Usage: model_plots.py [--doc DIR] CORNER=OUT ..., where OUT is the signoff --out folder
of that corner's run. Needs matplotlib."""
import argparse
import datetime
import io
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import model_curves as mc  # noqa: E402

TARGET = "make record-model"
PNGS = ("psrr_model.png", "regulation_model.png", "codes_model.png")
SIZE = (6.4, 4.0)   # inches at 100 dpi
DPI = 100
CORNER_COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
TEMP_COLOURS = {-40.0: "tab:blue", 27.0: "black", 125.0: "tab:red"}
STYLES = ("-", "--", ":")
MODEL_NOTE = ("Loop model (model/ldo_model.sv) with block fits at each corner, not a transistor "
              "run.")


# ------------------------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------------------------
def read_runs(pairs):
    """{corner: {table: rows}} and the newest table's time, from CORNER=OUT arguments."""
    runs, newest = {}, 0.0
    for pair in pairs:
        corner, sep, out = pair.partition("=")
        if not sep or not corner or not out:
            raise ValueError(f"not CORNER=OUT: {pair!r}")
        if corner in runs:
            raise ValueError(f"corner {corner} given twice")
        folder = mc.run_folder(out, corner)
        runs[corner] = {}
        for name, columns in mc.TABLES.items():
            path = os.path.join(folder, name + ".csv")
            runs[corner][name] = mc.read_table(path, columns)
            newest = max(newest, os.path.getmtime(path))
    if not runs:
        raise ValueError("no runs given")
    return runs, newest


def colour(corner, n):
    return CORNER_COLOURS.get(corner, f"C{n}")


def column(rows, name):
    return [r[name] for r in rows]


# ------------------------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------------------------
def setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7.5, "axes.titlesize": 8.5, "legend.fontsize": 6.5,
                         "lines.linewidth": 1.1, "axes.grid": True, "grid.linewidth": 0.4,
                         "grid.alpha": 0.5})
    return plt


def note(fig, text):
    fig.text(0.01, 0.01, text, fontsize=6.5, ha="left", va="bottom", color="dimgray")


def save(fig, path):
    """PNG with a palette of 64 colours, which keeps a plot well under 60 kB."""
    from PIL import Image
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)


def plot_psrr(plt, runs, path):
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, vin in zip(axes, mc.PSRR_VINS):
        for n, (corner, tables) in enumerate(runs.items()):
            for style, load in zip(STYLES, mc.PSRR_LOADS):
                rows = sorted(mc.select(tables["psrr"], vin_v=vin, load_ma=load * 1e3),
                              key=lambda r: r["freq_hz"])
                ax.semilogx(column(rows, "freq_hz"), column(rows, "psrr_db"), style,
                            color=colour(corner, n), label=f"{corner}, {load * 1e3:g} mA")
        ax.set_title(f"VIN {vin:g} V")
        ax.set_xlabel("Frequency (Hz)")
        ax.set_xlim(mc.FREQS[0], mc.FREQS[-1])
    axes[0].set_ylabel("PSRR (dB)")
    axes[1].legend(loc="upper right", ncol=1)
    fig.suptitle("PSRR of the loop model, code 0")
    note(fig, MODEL_NOTE + "\nThe model leaves out the pass device's drain capacitance and "
         "the compensation's zero resistor, which matter towards 1 MHz.")
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    save(fig, path)
    plt.close(fig)


def plot_regulation(plt, runs, path):
    fig, (line, load) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for n, (corner, tables) in enumerate(runs.items()):
        for style, current in zip(STYLES, mc.LINE_LOADS):
            rows = sorted(mc.select(tables["line"], load_ma=current * 1e3),
                          key=lambda r: r["vin_v"])
            line.plot(column(rows, "vin_v"), column(rows, "vout_v"), style, marker=".",
                      color=colour(corner, n), label=f"{corner}, {current * 1e3:g} mA")
        for style, vin in zip(STYLES, mc.LOAD_VINS):
            rows = sorted(mc.select(tables["load"], vin_v=vin), key=lambda r: r["load_ma"])
            load.plot(column(rows, "load_ma"), column(rows, "vout_v"), style, marker=".",
                      color=colour(corner, n), label=f"{corner}, VIN {vin:g} V")
    line.set_title("Line regulation")
    line.set_xlabel("VIN (V)")
    line.set_ylabel("VOUT (V)")
    line.yaxis.set_major_formatter("{x:.4f}")
    load.set_title("Load regulation")
    load.set_xlabel("Load (mA)")
    line.legend(loc="center left", bbox_to_anchor=(0.0, 0.42))
    load.legend(loc="center right")
    fig.suptitle("DC VOUT of the loop model, code 0")
    note(fig, MODEL_NOTE)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, path)
    plt.close(fig)


def plot_codes(plt, runs, path):
    fig, (vout, error) = plt.subplots(1, 2, figsize=SIZE)
    formula = None
    for m, (corner, tables) in enumerate(runs.items()):
        style = STYLES[m % len(STYLES)]
        temps = sorted({r["temp_c"] for r in tables["codes"]})
        for n, temp in enumerate(temps):
            rows = sorted(mc.select(tables["codes"], temp_c=temp), key=lambda r: r["code"])
            label = f"{corner}, {temp:g} C"
            shade = TEMP_COLOURS.get(temp, f"C{n}")
            vout.plot(column(rows, "code"), column(rows, "vout_v"), style, color=shade,
                      label=label)
            error.plot(column(rows, "code"), column(rows, "error_pct"), style, color=shade,
                       label=label)
            formula = formula or rows
    vout.plot(column(formula, "code"), column(formula, "formula_v"), color="gold", lw=3,
              alpha=0.5, zorder=0, label="VREF x 461 / (384 - k)")
    vout.set_title("VOUT at each trim code")
    vout.set_xlabel("Code k")
    vout.set_ylabel("VOUT (V)")
    vout.legend(loc="upper left", ncol=1, fontsize=5.5)
    error.set_title("Error against VREF x 461 / (384 - k)")
    error.set_xlabel("Code k")
    error.set_ylabel("Error (%)")
    fig.suptitle(f"VOUT of the loop model over trim codes, VIN {mc.CODE_VIN:g} V, "
                 f"{mc.CODE_LOAD * 1e3:g} mA")
    note(fig, MODEL_NOTE)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, path)
    plt.close(fig)


# ------------------------------------------------------------------------------------------------
# record of the runs
# ------------------------------------------------------------------------------------------------
def commit():
    """The commit checked out, marked when sources outside doc/ differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc"],
                             cwd=ROOT, check=True, capture_output=True, text=True).stdout
    return head + (" with uncommitted changes" if changes.strip() else "")


def write_record(path, corners, when, revision):
    stamp = datetime.datetime.fromtimestamp(when, datetime.timezone.utc)
    rows = [("Plot", "Target", "Corners", "Runs ended (UTC)", "Commit")]
    rows += [(f"doc/{png}", TARGET, " ".join(corners), stamp.strftime("%Y-%m-%d %H:%M"),
              revision) for png in PNGS]
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    with open(path, "w") as f:
        f.write("Generated by records/model_plots.py from the model_curves runs; not edited "
                "by hand.\n\n")
        for row in rows:
            f.write("  ".join(v.ljust(w) for v, w in zip(row, widths)).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    parser.add_argument("runs", nargs="+", metavar="CORNER=OUT")
    args = parser.parse_args()
    runs, newest = read_runs(args.runs)
    revision = commit()
    plt = setup()
    plot_psrr(plt, runs, os.path.join(args.doc, PNGS[0]))
    plot_regulation(plt, runs, os.path.join(args.doc, PNGS[1]))
    plot_codes(plt, runs, os.path.join(args.doc, PNGS[2]))
    write_record(os.path.join(args.doc, "model_curves.txt"), list(runs), newest, revision)
    for png in PNGS:
        path = os.path.join(args.doc, png)
        print(f"{path}: {os.path.getsize(path)} bytes")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.CalledProcessError) as exc:
        sys.exit(f"model_plots: {exc}")
