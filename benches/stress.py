#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# stress.py             largest device voltages over transient benches
# ----------------------------------------------------------------------------------------------
"""Runs the named transient benches (benches/NAME.sp) with every node saved, then prints, for the
HV and the LV MOS devices apart, the largest |VGS| and |VDS| seen and the device that saw it.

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


def worst(devices, wave):
    """{kind: {"vgs": (volts, device), "vds": (volts, device)}} over one run's waveforms."""
    zero = np.zeros(len(wave["time"]))

    def node(path, n):
        if n in GROUNDS:
            return zero
        if n not in wave:
            raise KeyError(f"{path}: node {n} is not in the saved waveforms")
        return wave[n]

    result = {}
    for path, kind, d, g, s, b in devices:
        vs = node(path, s)
        for label, other in (("vgs", g), ("vds", d)):
            top = float(np.max(np.abs(node(path, other) - vs)))
            best = result.setdefault(kind, {}).get(label)
            if best is None or top > best[0]:
                result[kind][label] = (top, path)
    return result


# --- runs --------------------------------------------------------------------------------------

def stress_deck(bench_text, work, tag):
    """The bench deck with every node saved and each transient written to its own raw file."""
    out, count = [], 0
    for line in bench_text.replace("$ROOT", ROOT).splitlines():
        if re.match(r"(?i)^\s*save\s", line):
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
    if rc != 0 or re.search(r"(?mi)^error|simulation interrupted|timestep too small", logtext):
        raise RuntimeError(f"ngspice failed on {deck} (see {log})")
    return [os.path.join(work, f"{tag}_{i}.raw") for i in range(count)], text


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
    result = {}
    for tag in benches:
        raws, _ = run_bench(tag)
        for raw in raws:
            part = worst(devices, read_raw(raw))
            for kind, labels in part.items():
                for label, (volts, path) in labels.items():
                    best = result.setdefault(kind, {}).get(label)
                    if best is None or volts > best[0]:
                        result[kind][label] = (volts, f"{path} ({tag})")
            os.remove(raw)
    for kind in ("hv", "lv"):
        for label in ("vgs", "vds"):
            if label not in result.get(kind, {}):
                raise RuntimeError(f"no {kind} {label} reading")
            volts, where = result[kind][label]
            print(f"{kind}_{label}_max_v = {volts:.4f}")
            print(f"# {kind} {label}: {where}, rating {RATING_V[kind]} V")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as exc:  # any failure is a failed run, never a figure
        print(f"stress: {exc}", file=sys.stderr)
        sys.exit(1)
