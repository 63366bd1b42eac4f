# ----------------------------------------------------------------------------------------------
# plots.py              the datasheet's typical curves
# ----------------------------------------------------------------------------------------------
"""Generates the PNG plots doc/plot_step.png, doc/plot_vin_step.png, doc/plot_start.png and
doc/plot_codes.png, and doc/plots.txt, which names the run behind each of them, from the
waveforms that the plot_* benches of records/records.toml write with wrdata (make plots).

    python3 records/plots.py build/plots doc

Each run is read from RUNS/BENCH.CORNER/spec/BENCH/CORNER, the folder that
'signoff sim records/records.toml BENCH --corner CORNER --out RUNS/BENCH.CORNER' leaves, and
RUNS/source.txt holds the commit and the files changed when the runs started. matplotlib is
imported only to draw, so the readers work without it.
"""
import datetime
import os
import re
import sys

import numpy as np

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "#1f4e9c", "slow_cold": "#2a8c3c", "fast_hot": "#c0392b"}
EXTRACTED = "transistor level, extracted ea"

# code map slots (records/plot_codes.sp)
CODE_START = 10e-6
CODE_SLOT = 2e-6
CODE_READ = 0.5e-6
DIVIDER_UNITS = 461
DIVIDER_TAP0 = 384

RUN_TITLE = re.compile(r"^\*\s*run at (\w+), (\S+) V, (\S+) C(, .*)?$")


# ==============================================================================================
# Reading
# ==============================================================================================

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as a dict
    of arrays keyed by vector name. 'time' and every name asked for must be in the header, every
    row must hold one number a column, and time must rise."""
    with open(path) as f:
        lines = [line for line in f.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    header = lines[0].split()
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: a column name is repeated")
    missing = [n for n in names if n not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return {n: data[:, header.index(n)] for n in ["time"] + list(names)}


def window_mean(time, values, start, stop):
    """Time average of a piecewise-linear waveform from start to stop (as ngspice's meas avg)."""
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g}-{stop:g} s is outside the run "
                         f"({time[0]:g}-{time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def code_of_slot(slot):
    """Trim code k held in slot j: TRIM counts up in binary from 00000 (two's complement)."""
    return slot if slot < 16 else slot - 32


def code_map(data):
    """VOUT at each trim code against VREF x 461 / (384 - k), from the plot_codes waveform:
    (k, VOUT, formula, error in %), ordered by k = -16..15. VOUT and VREF are averaged over the
    last 0.5 us of each 2 us slot."""
    codes, vout, formula = [], [], []
    for slot in range(32):
        stop = CODE_START + (slot + 1) * CODE_SLOT
        start = stop - CODE_READ
        k = code_of_slot(slot)
        vref = window_mean(data["time"], data["v(vref)"], start, stop)
        codes.append(k)
        vout.append(window_mean(data["time"], data["v(vout)"], start, stop))
        formula.append(vref * DIVIDER_UNITS / (DIVIDER_TAP0 - k))
    order = np.argsort(codes)
    k = np.array(codes)[order]
    vout = np.array(vout)[order]
    formula = np.array(formula)[order]
    return k, vout, formula, (vout / formula - 1) * 100


def run_folder(runs, bench, corner):
    return os.path.join(runs, f"{bench}.{corner}", "spec", bench, corner)


def run_point(folder):
    """Process, VIN and temperature of a run, from the title line of the deck signoff ran."""
    with open(os.path.join(folder, "run.sp")) as f:
        m = RUN_TITLE.match(f.readline().strip())
    if not m:
        raise ValueError(f"{folder}/run.sp: no '* run at PROCESS, V, C' title line")
    return m.group(1), float(m.group(2)), float(m.group(3))


def run_time(folder):
    """First and last time a file of the run folder was written, 'YYYY-MM-DD HH:MM-HH:MM'."""
    stamps = [os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder)]
    first, last = (datetime.datetime.fromtimestamp(s, datetime.timezone.utc)
                   for s in (min(stamps), max(stamps)))
    return f"{first:%Y-%m-%d %H:%M}-{last:%H:%M}"


def read_source(path):
    """Commit of the runs and the files changed then, from the file make plots writes first."""
    with open(path) as f:
        lines = [line.strip() for line in f.read().splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]):
        raise ValueError(f"{path}: no commit on its first line")
    return lines[0], lines[1:]


def load(runs, bench, corner, files, names):
    folder = run_folder(runs, bench, corner)
    point = run_point(folder)
    waves = {f: read_wrdata(os.path.join(folder, f"{bench}_{f}.txt" if f else f"{bench}.txt"),
                            names) for f in files}
    return {"corner": corner, "point": point, "waves": waves, "time": run_time(folder)}


def label(run, vin=True):
    process, supply, temp = run["point"]
    words = ([] if process == run["corner"] else [process]) + ([f"VIN {supply:g} V"] if vin else [])
    return f"{run['corner']} ({', '.join(words + [f'{temp:g} C'])})"


# ==============================================================================================
# Drawing
# ==============================================================================================

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcdefaults()
    plt.rcParams.update({
        "font.family": "DejaVu Sans", "font.size": 7.5, "axes.titlesize": 7.5,
        "axes.labelsize": 7.5, "legend.fontsize": 6.5, "xtick.labelsize": 7,
        "ytick.labelsize": 7, "lines.linewidth": 0.9, "axes.grid": True,
        "grid.color": "#d0d0d0", "grid.linewidth": 0.5, "figure.dpi": 100,
        "savefig.dpi": 100, "path.simplify": True, "agg.path.chunksize": 20000,
    })
    return plt


def save(fig, path):
    """The figure as a PNG of 128 colours, a third of the size of matplotlib's own RGBA file."""
    from PIL import Image
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    image = image.quantize(colors=128, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    image.save(path, optimize=True)


def figure(plt, title, rows, columns, **grid):
    fig, axes = plt.subplots(rows, columns, figsize=(6.4, 4.0), squeeze=False, **grid)
    fig.suptitle(title, fontsize=8)
    return fig, axes


def draw_step(plt, runs, path):
    fig, axes = figure(plt, "Load step 0.1 -> 10 -> 0.1 mA, 1 us edges, chopper running, "
                       f"code 0\n{', '.join(runs)}; {EXTRACTED}", 2, 2, sharex="col",
                       sharey="row", gridspec_kw={"height_ratios": [2.2, 1]})
    for corner, run in runs.items():
        wave = run["waves"][None]
        edges = ((0, 32e-6, "step up at 32 us"), (1, 41e-6, "release at 41 us"))
        for column, edge, window in edges:
            t = (wave["time"] - edge) * 1e6
            keep = (t >= -1) & (t <= 3)
            axes[0, column].plot(t[keep], wave["v(vout)"][keep], color=COLORS[corner],
                                 label=label(run))
            axes[1, column].plot(t[keep], wave["@il[current]"][keep] * 1e3, color=COLORS[corner])
            axes[1, column].set_xlabel(f"time from the {window} (us)")
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("load current (mA)")
    axes[0, 1].legend(loc="lower right")
    fig.tight_layout()
    save(fig, path)
    plt.close(fig)


def draw_vin_step(plt, runs, path):
    fig, axes = figure(plt, "VIN step 1.5 -> 3.6 -> 1.5 V, 1 us edges, chopper held, code 0\n"
                       f"{', '.join(runs)}; {EXTRACTED}", 2, 2, sharex=True, sharey="row",
                       gridspec_kw={"height_ratios": [2.2, 1]})
    for corner, run in runs.items():
        for column, (load_name, title) in enumerate((("noload", "no load"), ("10ma", "10 mA"))):
            wave = run["waves"][load_name]
            t = wave["time"] * 1e6
            keep = t >= 10
            axes[0, column].plot(t[keep], wave["v(vout)"][keep], color=COLORS[corner],
                                 label=label(run, vin=False))
            axes[1, column].plot(t[keep], wave["v(vin)"][keep], color=COLORS[corner])
            axes[0, column].set_title(title)
            axes[1, column].set_xlabel("time (us)")
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("VIN (V)")
    axes[0, 0].set_xlim(10, 26)
    axes[0, 0].legend(loc="upper right")
    fig.tight_layout()
    save(fig, path)
    plt.close(fig)


def draw_start(plt, runs, path):
    fig, axes = figure(plt, "Start-up, VIN ramp from 0 to the corner's VIN, clock held low, "
                       f"no load, code 0\n{', '.join(runs)}; {EXTRACTED}", 1, 2, sharey=True)
    for corner, run in runs.items():
        for column, (ramp, span) in enumerate((("100us", 130), ("1us", 10))):
            wave = run["waves"][ramp]
            t = wave["time"] * 1e6
            keep = t <= span
            axes[0, column].plot(t[keep], wave["v(vin)"][keep], color=COLORS[corner],
                                 linestyle="--", linewidth=0.7)
            axes[0, column].plot(t[keep], wave["v(vout)"][keep], color=COLORS[corner],
                                 label=label(run))
    for column, title in enumerate(("VIN ramp of 100 us", "VIN ramp of 1 us")):
        axes[0, column].set_title(title + " (VIN dashed, VOUT solid)")
        axes[0, column].set_xlabel("time (us)")
    axes[0, 0].set_ylabel("VOUT, VIN (V)")
    axes[0, 0].legend(loc="upper left")
    fig.tight_layout()
    save(fig, path)
    plt.close(fig)


def draw_codes(plt, run, path):
    k, vout, formula, error = code_map(run["waves"][None])
    fig, axes = figure(plt, "Trim code map, VOUT at each code, chopper held, 1 mA\n"
                       f"{label(run)}; {EXTRACTED}", 2, 1, sharex=True,
                       gridspec_kw={"height_ratios": [2.2, 1]})
    axes[0, 0].plot(k, formula, color="#808080", label="VREF x 461 / (384 - k)")
    axes[0, 0].plot(k, vout, "o", markersize=3, color=COLORS["tt"], label="VOUT, simulated")
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[0, 0].legend(loc="upper left")
    axes[1, 0].plot(k, error, "o-", markersize=3, color=COLORS["tt"])
    axes[1, 0].set_ylim(min(-0.1, error.min() - 0.02), max(0.1, error.max() + 0.02))
    axes[1, 0].annotate("read 2 us after the wrap from k = 15", (k[0], error[0]),
                        xytext=(8, 6), textcoords="offset points", fontsize=6.5)
    axes[1, 0].set_ylabel("VOUT / formula - 1 (%)")
    axes[1, 0].set_xlabel("trim code k")
    axes[1, 0].set_xticks(range(-16, 16, 2))
    fig.tight_layout()
    save(fig, path)
    plt.close(fig)


# ==============================================================================================
# Main
# ==============================================================================================

PLOTS = (
    ("plot_step.png", "plot_step", CORNERS, (None,), ("v(vout)", "@il[current]"), draw_step),
    ("plot_vin_step.png", "plot_vin_step", CORNERS, ("noload", "10ma"), ("v(vout)", "v(vin)"),
     draw_vin_step),
    ("plot_start.png", "plot_start", CORNERS, ("100us", "1us"), ("v(vout)", "v(vin)"),
     draw_start),
    ("plot_codes.png", "plot_codes", ("tt",), (None,), ("v(vout)", "v(vref)"), draw_codes),
)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 records/plots.py RUNS OUTDIR")
    runs, outdir = argv[1], argv[2]
    commit, changed = read_source(os.path.join(runs, "source.txt"))
    plt = pyplot()

    mark = commit + ("+" if changed else "")

    # every run is read before the first plot is drawn, so a bad one leaves doc/ as it was
    loaded = [{c: load(runs, bench, c, files, names) for c in corners}
              for _, bench, corners, files, names, _ in PLOTS]

    rows = []
    for (png, bench, corners, _, _, draw), runs_of_plot in zip(PLOTS, loaded):
        draw(plt, runs_of_plot if len(corners) > 1 else runs_of_plot[corners[0]],
             os.path.join(outdir, png))
        for corner, run in runs_of_plot.items():
            rows.append((f"doc/{png}", bench, corner, run["time"], mark))

    with open(os.path.join(outdir, "plots.txt"), "w") as f:
        f.write("Generated by records/plots.py (make plots) from the runs below; do not edit.\n")
        f.write("Run times are UTC, from the first to the last file written in the run's folder.\n")
        if changed:
            f.write(f"+ with local changes to {', '.join(changed)}\n")
        f.write(f"\n{'plot':<22}{'bench':<15}{'corner':<11}{'run':<24}commit\n")
        for row in rows:
            f.write(f"{row[0]:<22}{row[1]:<15}{row[2]:<11}{row[3]:<24}{row[4]}\n")


if __name__ == "__main__":
    main(sys.argv)
