#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# trimdec.py            trim decoder through the stock ORFS flow
# ----------------------------------------------------------------------------------------------
"""The trim decoder (rtl/trim_decoder.sv) through the kit's stock OpenROAD flow, platform
ihp-sg13g2, from synthesis to detailed route (flow/config.mk, flow/trimdec.sdc), then timed
with one corner's Liberty at a time (flow/corner.tcl). Prints slack_slow_ns, slack_fast_ns
(the worst of setup and hold at each corner) and route_violations as "name = number".

The flow's own `make lvs` is left out. As installed it runs no LVS on this platform (it writes
"LVS not supported on this platform" and exits 0), and pointed at the platform's deck
(KLAYOUT_LVS_FILE = lvs/sg13g2.lvs) it stops with "'source': No layout loaded".

Run by signoff as the command bench 'flow': everything is written in $SIGNOFF_DIR (by hand,
build/flow), and any failed step or unread figure exits non-zero.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\s*$", re.M)
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^violation type:", re.M)


class FlowError(Exception):
    pass


# --- measurements -----------------------------------------------------------------------------

def worst_slack(text):
    """The smaller of the setup (max) and hold (min) worst slack in one corner's log, in ns."""
    found = {}
    for check, value in WORST_SLACK.findall(text):
        if check in found:
            raise FlowError(f"two worst {check} slacks")
        try:
            found[check] = float(value)
        except ValueError:
            raise FlowError(f"worst {check} slack '{value}' is not a number") from None
        if not math.isfinite(found[check]):
            raise FlowError(f"worst {check} slack is {value}: no constrained path")
    for check in ("max", "min"):
        if check not in found:
            raise FlowError(f"no worst {check} slack")
    return min(found.values())


def unannotated_drivers(text):
    """Drivers without extracted parasitics, from report_parasitic_annotation."""
    counts = UNANNOTATED.findall(text)
    if len(counts) != 1:
        raise FlowError(f"{len(counts)} parasitic annotation reports, not one")
    return int(counts[0])


def route_violations(log, report):
    """Violations left after detailed routing: the router's last count, which its DRC
    report must list entry by entry (an empty report stands for none)."""
    counts = DRT_COUNT.findall(log)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    last = int(counts[-1])
    listed = len(DRC_ENTRY.findall(report))
    if listed != last:
        raise FlowError(f"the router counted {last} violations, its report lists {listed}")
    return last


# --- steps ------------------------------------------------------------------------------------

def run(command, log, cwd, env):
    """Run one tool into its own log; a non-zero exit fails the flow."""
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{command[0]} exited {status} (log {log}):\n" + "\n".join(tail))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS at {flow_home}")
    platform = flow_home / "platforms" / "ihp-sg13g2"
    # Tools keep their history and temporary files in the run folder. TMPDIR is given relative
    # to it, because Yosys's abc hangs on a TMPDIR of about 50 characters when TERM is unset,
    # as it is in CI.
    for folder in ("home", "tmp"):
        (work / folder).mkdir(exist_ok=True)
    env = dict(os.environ, PDK_ROOT=str(pdk_root), FLOW_HOME=str(flow_home),
               HOME=str(work / "home"), TMPDIR="tmp")

    # Flow: one thread, every folder in the run folder. A run left there before is removed,
    # because make would take its results as up to date.
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    dirs = {name: orfs / name / "ihp-sg13g2" / "trimdec" / "base"
            for name in ("results", "logs", "reports", "objects")}
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={orfs}", f"RESULTS_DIR={dirs['results']}", f"LOG_DIR={dirs['logs']}",
         f"REPORTS_DIR={dirs['reports']}", f"OBJECTS_DIR={dirs['objects']}",
         "NUM_CORES=1", "route"],
        work / "orfs.log", work, env)
    routed = dirs["results"] / "5_route.odb"
    if not routed.is_file():
        raise FlowError(f"the flow left no {routed}")

    # Timing: one session a corner
    figures = {}
    for corner, lib in CORNERS.items():
        corner_env = dict(env, CORNER_LIB=str(pdk_root / KIT_LIB / lib), ROUTED_ODB=str(routed),
                          CORNER_SDC=str(FLOW / "trimdec.sdc"),
                          CORNER_SPEF=str(work / f"{corner}.spef"),
                          RCX_RULES=str(platform / "rcx_patterns.rules"))
        log = work / f"{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             str(FLOW / "corner.tcl")], log, work, corner_env)
        text = log.read_text(errors="replace")
        missing = unannotated_drivers(text)
        if missing:
            raise FlowError(f"{corner}: {missing} drivers have no extracted parasitics")
        figures[f"slack_{corner}_ns"] = worst_slack(text)

    figures["route_violations"] = route_violations(
        (dirs["logs"] / "5_2_route.log").read_text(errors="replace"),
        (dirs["reports"] / "5_route_drc.rpt").read_text(errors="replace"))

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"flow: {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
