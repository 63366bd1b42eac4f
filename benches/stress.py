#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# stress.py             largest device voltages over transient benches
# ----------------------------------------------------------------------------------------------
"""Runs the named transient benches (benches/NAME.sp) with every node saved, then prints, for the
HV and the LV MOS devices apart, the largest |VGS|, |VGD| and |VDS| seen and the device that
saw it, and every device over its rating.

    python3 benches/stress.py step start vin_step

A command bench of records/records.toml: it works in $SIGNOFF_DIR through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and exits non-zero when a run or a reading fails.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# kit devices: terminals d g s b
MOS = {"sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv", "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv"}
RATING_V = {"hv": 3.6, "lv": 1.65}
GROUNDS = {"0", "gnd!"}
LABELS = ("vgs", "vgd", "vds")


# --- netlist -----------------------------------------------------------------------------------

def logical_lines(text):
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
    return [line.lower() for line in out]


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


def flatten(subckts, top):
    """Every kit MOS device below the top instances: (path, kind, d, g, s, b) with nodes as
    ngspice names them (xdut.xea.gate; a port maps to its parent's node)."""
    devices = []

    def walk(inst, nodes, prefix, mapping):
        name, inst_nodes, model = inst
        path = prefix + name
        actual = [mapping.get(n, n if not prefix or n in GROUNDS else prefix + n)
                  for n in inst_nodes]
        if model in MOS:
            if len(actual) != 4:
                raise ValueError(f"{path}: a MOS device needs 4 nodes, has {len(actual)}")
            devices.append((path, MOS[model], *actual))
            return
        if model not in subckts:
            return  # a kit resistor or capacitor
        ports, body = subckts[model]
        if len(ports) != len(actual):
            raise ValueError(f"{path}: {len(actual)} nodes for {len(ports)} ports of {model}")
        inner = dict(zip(ports, actual))
        for child in body:
            walk(child, None, path + ".", inner)

    for inst in top:
        walk(inst, None, "", {})
    return devices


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
    nvars = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npoints = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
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
    return out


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


# --- runs --------------------------------------------------------------------------------------

def stress_deck(bench_text, work, tag):
    """The bench deck with every node (and its own device quantities) saved and each transient
    written to its own raw file."""
    out, count, kept = [], 0, set()
    for line in bench_text.replace("$ROOT", ROOT).splitlines():
        if re.match(r"(?i)^\s*save\s", line):
            # device quantities (@...) are not in "all" and the bench's measures read them
            extra = [w for w in line.split()[1:] if w.startswith("@") and w not in kept]
            kept.update(extra)
            out.append(" ".join(["save", "all", *extra]))
            continue
        out.append(line)
        if re.match(r"(?i)^\s*tran\s", line):
            out.append(f"write {os.path.join(work, f'{tag}_{count}.raw')}")
            count += 1
    if count == 0:
        raise ValueError(f"bench {tag} runs no transient")
    return "\n".join(out) + "\n", count


def run_bench(tag):
    work = os.environ["SIGNOFF_DIR"]
    text = open(os.path.join(ROOT, "benches", tag + ".sp")).read()
    body, count = stress_deck(text.split("\n", 1)[1], work, tag)
    deck = os.path.join(work, tag + ".sp")
    head = open(os.environ["SIGNOFF_HEADER"]).read()
    with open(deck, "w") as f:
        f.write(f"* stress: {tag}\n{head}.include {os.environ['SIGNOFF_NETLIST']}\n{body}")
    log = os.path.join(work, tag + ".log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    logtext = open(log).read()
    failed = None
    if rc != 0 or re.search(r"(?mi)^error|simulation interrupted|timestep too small", logtext):
        failed = f"ngspice failed on {deck} (see {log})"
    raws = [os.path.join(work, f"{tag}_{i}.raw") for i in range(count)]
    return [raw for raw in raws if os.path.exists(raw)], failed


def main(benches):
    if not benches:
        raise ValueError("name at least one bench")
    netlist = "".join(open(p).read() for p in (
        os.environ["SIGNOFF_NETLIST"], os.path.join(ROOT, "cells", "ldo.spice"),
        os.path.join(ROOT, "benches", "fixture.inc")))
    subckts, top = parse(netlist)
    devices = flatten(subckts, top)
    if not any(kind == "hv" for _, kind, *_ in devices):
        raise RuntimeError("no HV device found in the netlist")

    # largest reading of every device over every run, with the bench that gave it. A failed
    # run still gives the part it simulated, so it is printed, and the command then fails.
    peaks, failures = {}, []
    for tag in benches:
        raws, failed = run_bench(tag)
        if failed:
            failures.append(failed)
        for raw in raws:
            merge(peaks, device_peaks(devices, read_raw(raw)), tag)
            os.remove(raw)

    volts_only = {p: (v[0], *[x[0] for x in v[1:]]) for p, v in peaks.items()}
    largest = worst(volts_only)
    for kind in ("hv", "lv"):
        if kind not in largest:
            raise RuntimeError(f"no {kind} device reading")
        for i, label in enumerate(LABELS, start=1):
            volts, path = largest[kind][label]
            print(f"{kind}_{label}_max_v = {volts:.4f}")
            print(f"# {kind} {label}: {path} ({peaks[path][i][1]}), rating {RATING_V[kind]} V")
        over = over_rating({p: v for p, v in volts_only.items() if v[0] == kind})
        print(f"{kind}_over_rating = {len({row[0] for row in over})}")
        for path, _, label, volts in over:
            tag = peaks[path][1 + LABELS.index(label)][1]
            print(f"# {kind} over {RATING_V[kind]} V: {path} {label} {volts:.4f} V ({tag})")
    if failures:
        raise RuntimeError("; ".join(failures))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as exc:  # any failure is a failed run, never a figure
        print(f"stress: {exc}", file=sys.stderr)
        sys.exit(1)
