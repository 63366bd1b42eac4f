#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# run.py                logic bench and reset test, RTL and gates
# ----------------------------------------------------------------------------------------------
"""logic: the trim decoder's self-checking bench (logic/logic_tb.sv, with the loop model) and its
reset test (logic/reset_tb.sv), each in Icarus on rtl/trim_decoder.sv and on the gate-level
netlist build/logic/trimdec.v (make logic) with the kit's cell models.

The loop model's parameters come from the model bench's block fit in the same run
(benches/model_bench.py, cells of $SIGNOFF_NETLIST at this run's corner and VIN, no load,
phase 2, the chopped Gm). Prints failures and unknown_outputs, each the sum over RTL and gates.
Works in $SIGNOFF_DIR.
"""
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench  # noqa: E402
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")

RTL = [os.path.join(ROOT, "rtl", "trim_decoder.sv")]
NETLIST = os.path.join(ROOT, "build", "logic", "trimdec.v")
GATES = [NETLIST, os.path.join(CELL_MODELS, "sg13g2_stdcell.v"),
         os.path.join(CELL_MODELS, "sg13g2_udp.v")]
MODEL = [os.path.join(ROOT, "model", "ldo_model.sv")]

# testbench: (its file, the other sources besides the decoder, the count it prints)
BENCHES = {
    "logic_tb": (os.path.join(HERE, "logic_tb.sv"), MODEL, "failures"),
    "reset_tb": (os.path.join(HERE, "reset_tb.sv"), [], "unknown_outputs"),
}

# the model's case: no load, phase 2
FIT_LOAD = 0.0
FIT_PHASE = 2


def count(text, name):
    """The one 'name = N' line of a testbench log, N a whole number. No such line, a garbled
    value or a second line is an error."""
    found = []
    for line in text.splitlines():
        match = re.match(rf"\s*{name}\s*=(.*)$", line)
        if not match:
            continue
        value = match[1].strip()
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} is not a count: {line.strip()!r}")
        found.append(int(value))
    if not found:
        raise ValueError(f"no {name} line")
    if len(found) > 1:
        raise ValueError(f"{name} printed {len(found)} times: {found}")
    return found[0]


def result(text, top, name):
    """The count of a whole testbench log; a log without the testbench's last line is an
    error, whatever it printed before."""
    if f"{top}: done" not in text.splitlines():
        raise ValueError("stopped before its end")
    return count(text, name)


def simulate(top, design, sources, work, params=None):
    """Compile and run testbench top on the decoder's sources (design names them), with its
    parameters (the model's, for logic_tb); its count. A failed compile or run is an error."""
    bench, others, name = BENCHES[top]
    vvp = os.path.join(work, f"{top}_{design}.vvp")
    log = os.path.join(work, f"{top}_{design}.log")
    settings = [f"-P{top}.{key}={value!r}" for key, value in (params or {}).items()]
    # Icarus says "sorry: ifnone with an edge-sensitive path" of the kit's specify blocks and
    # leaves them out, which costs nothing: every delay in them is 0.
    steps = [["iverilog", "-g2012", "-s", top, "-o", vvp, *settings, bench, *others, *sources],
             ["vvp", "-n", vvp]]
    with open(log, "w") as out:
        for step in steps:
            rc = subprocess.run(step, cwd=work, stdout=out, stderr=subprocess.STDOUT).returncode
            if rc != 0:
                raise RuntimeError(f"{step[0]} failed on {top} ({design}), see {log}")
    try:
        return result(open(log).read(), top, name)
    except ValueError as error:
        raise RuntimeError(f"{top} ({design}): {error}, see {log}") from None


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work or not os.path.isdir(work):
        raise RuntimeError("no run folder: SIGNOFF_DIR is unset or missing")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    for path in RTL + MODEL + GATES:
        if not os.path.isfile(path):
            raise RuntimeError(f"missing {path}" + (" (make logic)" if path == NETLIST else ""))
    if os.path.getmtime(NETLIST) < os.path.getmtime(RTL[0]):
        raise RuntimeError(f"{NETLIST} is older than the RTL (make logic)")

    # the model's parameters
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_FCLK"):
        if key not in os.environ:
            raise RuntimeError(f"{key} is unset: the block fit needs the bench's cells")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    fits, _ = model_bench.block_fit(vdd, vref, loads=(FIT_LOAD,), prefix="logic")
    model = dict(fits[(FIT_PHASE, FIT_LOAD)], VREF=vref)
    print(f"# model at {os.environ.get('SIGNOFF_CORNER', '?')}, VIN {vdd:g} V, "
          f"{FIT_LOAD * 1e3:g} mA, phase {FIT_PHASE}: "
          + ", ".join(f"{key} {value:.6g}" for key, value in model.items()))

    designs = {"rtl": RTL, "gates": GATES}
    totals = {}
    for top, (_, _, name) in BENCHES.items():
        totals[name] = 0
        for design, sources in designs.items():
            n = simulate(top, design, sources, work, model if top == "logic_tb" else None)
            print(f"# {top} on the {design}: {n} {name.replace('_', ' ')}")
            totals[name] += n
    for name, n in totals.items():
        print(f"{name} = {n}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"logic: {error}")
