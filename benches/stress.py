#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# stress.py             largest device voltages over transient benches
# ----------------------------------------------------------------------------------------------
"""Runs the named transient benches (benches/NAME.sp) with every node saved, then prints, for the
HV and the LV MOS devices apart, the largest |VGS|, |VGD| and |VDS| seen and the device that
saw it, and every device over its rating.

    python3 benches/stress.py reg step start vin_step
    python3 benches/stress.py --cells lvlshift blk_lvlshift

A command bench of records/records.toml: it works in $SIGNOFF_DIR through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Each bench's circuit is the cells' netlist, the files that its deck includes and
the deck itself. A run that failed or stopped early gives no reading: the command then prints no
figure at all and exits non-zero.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# kit devices: terminals d g s b
MOS = {"sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv", "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv"}
PASSIVE = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}
RATING_V = {"hv": 3.6, "lv": 1.65}
GROUNDS = {"0", "gnd!"}
LABELS = ("vgs", "vgd", "vds")
STOPPED = re.compile(r"(?mi)^\s*error\b|time ?step too small|simulation\(s\) aborted|"
                     r"simulation interrupted|simulation aborted")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


# --- netlist -----------------------------------------------------------------------------------

def logical_lines(text, lower=True):
    """SPICE lines with '+' continuations joined, comments and blanks dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError("continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return [line.lower() for line in out] if lower else out


def parse(text):
    """(subcircuits, top instances): a subcircuit is (ports, [(name, nodes, model)]); an
    instance is an X line's name, its nodes and the subcircuit or device it calls. Lines inside
    a .control block are skipped."""
    subckts, top, current, in_control = {}, [], None, False
    for line in logical_lines(text):
        words = line.split()
        key = words[0]
        if key == ".control":
            in_control = True
        elif key == ".endc":
            in_control = False
        elif in_control:
            continue
        elif key == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = subckts[words[1]] = (ports, [])
        elif key == ".ends":
            current = None
        elif key.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w and not w.startswith("{")]
            if len(plain) < 2:
                raise ValueError(f"instance line without nodes: {line}")
            inst = (key, plain[:-1], plain[-1])
            (current[1] if current else top).append(inst)
    return subckts, top


def flatten(subckts, top, cells=None):
    """Every kit MOS device below the top instances: (path, kind, d, g, s, b) with nodes as
    ngspice names them (xdut.xea.gate; a port maps to its parent's node). With cells, only the
    devices inside an instance of one of those subcircuits."""
    devices = []

    def walk(inst, prefix, mapping, inside):
        name, inst_nodes, model = inst
        path = prefix + name
        actual = [mapping.get(n, n if not prefix or n in GROUNDS else prefix + n)
                  for n in inst_nodes]
        if model in MOS:
            if len(actual) != 4:
                raise ValueError(f"{path}: a MOS device needs 4 nodes, has {len(actual)}")
            if cells is None or inside:
                devices.append((path, MOS[model], *actual))
            return
        if model in PASSIVE:
            return
        if model not in subckts:
            raise ValueError(f"{path}: no subcircuit {model} in the netlist")
        ports, body = subckts[model]
        if len(ports) != len(actual):
            raise ValueError(f"{path}: {len(actual)} nodes for {len(ports)} ports of {model}")
        inner = dict(zip(ports, actual))
        for child in body:
            walk(child, path + ".", inner, inside or (cells is not None and model in cells))

    for inst in top:
        walk(inst, "", {}, False)
    return devices


def deck_includes(body, root=None):
    """The files that a deck's .include lines name ($ROOT is the project), outside .control."""
    root = root or ROOT
    paths, in_control = [], False
    for line in logical_lines(body, lower=False):
        words = line.split()
        words[0] = words[0].lower()
        if words[0] == ".control":
            in_control = True
        elif words[0] == ".endc":
            in_control = False
        elif not in_control and words[0] in (".include", ".inc"):
            if len(words) != 2:
                raise ValueError(f"include line not understood: {line}")
            paths.append(words[1].strip("'\"").replace("$ROOT", root))
    return paths


def bench_devices(body, netlist, cells=None, root=None):
    """The kit MOS devices of one bench: the cells' netlist, every file the deck includes and
    the deck's own subcircuits and instances. A missing include fails."""
    text = [netlist]
    for path in deck_includes(body, root):
        with open(path) as f:
            text.append(f.read())
    text.append(body)
    return flatten(*parse("\n".join(text)), cells)


# --- ngspice raw file --------------------------------------------------------------------------

def read_raw(path):
    """A binary ngspice raw file of one real plot: {variable name: array of values}."""
    data = open(path, "rb").read()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise ValueError(f"{path}: no binary section")
    head = data[:mark].decode("ascii", "replace")
    flags = re.search(r"Flags:\s*(.*)", head)
    if not flags or "complex" in flags.group(1):
        raise ValueError(f"{path}: not a real plot")
    nvars = re.search(r"No\. Variables:\s*(\d+)", head)
    npoints = re.search(r"No\. Points:\s*(\d+)", head)
    if not nvars or not npoints or "\nVariables:" not in head:
        raise ValueError(f"{path}: header incomplete")
    nvars, npoints = int(nvars.group(1)), int(npoints.group(1))
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", head.split("\nVariables:")[1])
    if len(names) != nvars:
        raise ValueError(f"{path}: {len(names)} variable names for {nvars} variables")
    body = data[mark + 8:]
    if len(body) < 8 * nvars * npoints:
        raise ValueError(f"{path}: {len(body)} bytes for {npoints} points of {nvars}")
    table = np.frombuffer(body, "<f8", nvars * npoints).reshape(npoints, nvars)
    out = {}
    for i, name in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", name.lower())
        out[m.group(1) if m else name.lower()] = table[:, i]
    if "time" not in out or npoints == 0:
        raise ValueError(f"{path}: no time points")
    return out


def number(text):
    """A SPICE number with its scale suffix (310n, 2.3u, 1meg)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     text.lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def check_complete(wave, tstop, what):
    """Fails unless the transient reached its stop time: a run that stopped keeps its waveforms
    up to the stop, and they describe no real state."""
    end = float(wave["time"][-1])
    if end < tstop * (1 - 1e-6):
        raise RuntimeError(f"{what} stopped at {end * 1e6:.4g} us of {tstop * 1e6:.4g} us")


def device_peaks(devices, wave):
    """{device: (kind, |VGS|, |VGD|, |VDS|)}, each the largest over one run's waveforms. VGD is
    kept because a switch's source and drain change places with the signal."""
    zero = np.zeros(len(wave["time"]))

    def node(path, n):
        if n in GROUNDS:
            return zero
        if n not in wave:
            raise KeyError(f"{path}: node {n} is not in the saved waveforms")
        return wave[n]

    peaks = {}
    for path, kind, d, g, s, b in devices:
        vd, vg, vs = node(path, d), node(path, g), node(path, s)
        peaks[path] = (kind, float(np.max(np.abs(vg - vs))), float(np.max(np.abs(vg - vd))),
                       float(np.max(np.abs(vd - vs))))
    return peaks


def worst(peaks):
    """{kind: {"vgs": (volts, device), "vgd": ..., "vds": ...}} from {device: (kind, |VGS|,
    |VGD|, |VDS|)}; of equal readings the first device by name is kept."""
    result = {}
    for path, (kind, *volts) in peaks.items():
        for label, top in zip(LABELS, volts):
            best = result.setdefault(kind, {}).get(label)
            if best is None or top > best[0] or (top == best[0] and path < best[1]):
                result[kind][label] = (top, path)
    return result


def merge(peaks, run, tag):
    """Folds one run's device_peaks into peaks, {device: (kind, (volts, tag) x 3)}, keeping the
    larger reading of each and the bench that gave it."""
    for path, (kind, *volts) in run.items():
        old = peaks.get(path, (kind, (-1.0, ""), (-1.0, ""), (-1.0, "")))
        peaks[path] = (kind, *[new if new[0] > was[0] else was
                               for was, new in zip(old[1:], ((v, tag) for v in volts))])
    return peaks


def over_rating(peaks):
    """[(device, kind, label, volts)] for every device whose |VGS|, |VGD| or |VDS| exceeds its
    rating, worst first."""
    out = []
    for path, (kind, *volts) in peaks.items():
        for label, top in zip(LABELS, volts):
            if top > RATING_V[kind]:
                out.append((path, kind, label, top))
    return sorted(out, key=lambda row: (-row[3], row[0], row[2]))


def report(peaks, kinds):
    """The printout of merged peaks: figures and comment lines, for each kind named."""
    volts_only = {p: (v[0], *[x[0] for x in v[1:]]) for p, v in peaks.items()}
    largest = worst(volts_only)
    lines = []
    for kind in kinds:
        if kind not in largest:
            raise RuntimeError(f"no {kind} device reading")
        for i, label in enumerate(LABELS, start=1):
            volts, path = largest[kind][label]
            lines.append(f"{kind}_{label}_max_v = {volts:.4f}")
            lines.append(f"# {kind} {label}: {path} ({peaks[path][i][1]}), "
                         f"rating {RATING_V[kind]} V")
        over = over_rating({p: v for p, v in volts_only.items() if v[0] == kind})
        lines.append(f"{kind}_over_rating = {len({row[0] for row in over})}")
        for path, _, label, volts in over:
            tag = peaks[path][1 + LABELS.index(label)][1]
            lines.append(f"# {kind} over {RATING_V[kind]} V: {path} {label} {volts:.4f} V ({tag})")
    return lines


# --- runs --------------------------------------------------------------------------------------

def stress_deck(bench_text, work, tag):
    """The bench deck with every node (and its own device quantities) saved and each transient
    written to its own raw file; with the stop time of each transient."""
    out, stops, kept = [], [], set()
    for line in bench_text.replace("$ROOT", ROOT).splitlines():
        if re.match(r"(?i)^\s*save\s", line):
            # device quantities (@...) are not in "all" and the bench's measures read them
            extra = [w for w in line.split()[1:] if w.startswith("@") and w not in kept]
            kept.update(extra)
            out.append(" ".join(["save", "all", *extra]))
            continue
        out.append(line)
        if re.match(r"(?i)^\s*tran\s", line):
            words = line.split()
            if len(words) < 3:
                raise ValueError(f"bench {tag}: transient without a stop time: {line}")
            stops.append(number(words[2]))
            out.append(f"write {os.path.join(work, f'{tag}_{len(stops) - 1}.raw')}")
    if not stops:
        raise ValueError(f"bench {tag} runs no transient")
    return "\n".join(out) + "\n", stops


def run_bench(tag, body):
    """Runs one bench with every node saved: ([(raw file, stop time)], failure or None)."""
    work = os.environ["SIGNOFF_DIR"]
    text, stops = stress_deck(body, work, tag)
    deck = os.path.join(work, tag + ".sp")
    head = open(os.environ["SIGNOFF_HEADER"]).read()
    with open(deck, "w") as f:
        f.write(f"* stress: {tag}\n{head}.include {os.environ['SIGNOFF_NETLIST']}\n{text}")
    log = os.path.join(work, tag + ".log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    raws = [(os.path.join(work, f"{tag}_{i}.raw"), stop) for i, stop in enumerate(stops)]
    stop = STOPPED.search(open(log).read())
    failed = None
    if stop:
        line = open(log).read()[stop.start():].splitlines()[0].strip()
        failed = f"{tag}: ngspice stopped or failed, '{line}' (see {log})"
    elif rc != 0:
        failed = f"{tag}: ngspice exited with {rc} (see {log})"
    elif not all(os.path.exists(raw) for raw, _ in raws):
        failed = f"{tag}: {sum(not os.path.exists(r) for r, _ in raws)} of {len(raws)} " \
                 "transients wrote no waveforms"
    return raws, failed


def bench_peaks(tag, raws, devices):
    """The merged device peaks of one run's transients; a transient that ended before its stop
    time fails."""
    peaks = {}
    for i, (raw, stop) in enumerate(raws):
        wave = read_raw(raw)
        check_complete(wave, stop, f"{tag} transient {i + 1} of {len(raws)}")
        merge(peaks, device_peaks(devices, wave), tag)
    return peaks


def main(argv):
    parser = argparse.ArgumentParser(prog="stress.py")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--cells", help="only devices inside these subcircuits (commas)")
    args = parser.parse_args(argv)
    cells = set(args.cells.lower().split(",")) if args.cells else None
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()

    # every run is completed before any reading is printed
    peaks, failures = {}, []
    for tag in args.benches:
        body = open(os.path.join(ROOT, "benches", tag + ".sp")).read().split("\n", 1)[1]
        devices = bench_devices(body, netlist, cells)
        if not any(kind == "hv" for _, kind, *_ in devices):
            raise RuntimeError(f"{tag}: no HV device found in the bench's circuit")
        raws, failed = run_bench(tag, body)
        try:
            if failed:
                failures.append(failed)
            else:
                for path, (kind, *volts) in bench_peaks(tag, raws, devices).items():
                    merge(peaks, {path: (kind, *[v[0] for v in volts])}, tag)
        except RuntimeError as exc:
            failures.append(str(exc))
        finally:
            for raw, _ in raws:
                if os.path.exists(raw):
                    os.remove(raw)
    if failures:
        raise RuntimeError("no reading printed: " + "; ".join(failures))

    kinds = ["hv", "lv"]
    if cells is not None and not any(v[0] == "lv" for v in peaks.values()):
        kinds = ["hv"]
        print(f"# no lv device inside {', '.join(sorted(cells))}")
    print("\n".join(report(peaks, kinds)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as exc:  # any failure is a failed run, never a figure
        print(f"stress: {exc}", file=sys.stderr)
        sys.exit(1)
