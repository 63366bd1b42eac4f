# ------------------------------------------------------------------------------
# test_flow.py  tests of the flow script's figures
# ------------------------------------------------------------------------------
"""flow/trimdec.py: slacks, parasitic annotation and routing violations read from its logs."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import trimdec  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# --- slack ------------------------------------------------------------------------------------

def test_hold_worse_than_setup():
    assert trimdec.worst_slack(case("flow_sta_hold_worse.log")) == pytest.approx(0.3563, abs=1e-9)


def test_setup_worse_than_hold():
    # min line ahead of the max line, and a negative setup slack
    assert trimdec.worst_slack(case("flow_sta_setup_worse.log")) == pytest.approx(-0.238, abs=1e-9)


def test_path_slack_lines_are_not_read():
    # 'slack (MET)' lines of single paths are no worst slack
    text = "            29.1072   slack (MET)\n             0.3563   slack (MET)\n"
    with pytest.raises(trimdec.FlowError, match="no worst max"):
        trimdec.worst_slack(text)


@pytest.mark.parametrize("name, message", [
    ("flow_sta_no_hold.log", "no worst min"),
    ("flow_sta_unconstrained.log", "no constrained path"),
    ("flow_sta_garbled.log", "not a number"),
])
def test_slack_refusals(name, message):
    with pytest.raises(trimdec.FlowError, match=message):
        trimdec.worst_slack(case(name))


def test_slack_read_twice_fails():
    text = case("flow_sta_hold_worse.log") + "worst slack min 0.5\n"
    with pytest.raises(trimdec.FlowError, match="two worst min"):
        trimdec.worst_slack(text)


def test_empty_log_fails():
    with pytest.raises(trimdec.FlowError):
        trimdec.worst_slack("")


# --- parasitic annotation ---------------------------------------------------------------------

def test_annotation():
    assert trimdec.unannotated_drivers(case("flow_sta_hold_worse.log")) == 0
    assert trimdec.unannotated_drivers(case("flow_sta_unconstrained.log")) == 88


def test_annotation_missing_fails():
    with pytest.raises(trimdec.FlowError, match="0 parasitic annotation reports"):
        trimdec.unannotated_drivers("worst slack max 1.0\nworst slack min 0.1\n")


# --- routing ----------------------------------------------------------------------------------

def test_route_clean():
    # earlier iterations counted 14 and 6: only the last count stands
    assert trimdec.route_violations(case("flow_route_clean.log"), "") == 0


def test_route_two_left():
    assert trimdec.route_violations(case("flow_route_two.log"), case("flow_route_two.rpt")) == 2


def test_route_report_disagrees_fails():
    with pytest.raises(trimdec.FlowError, match="counted 2 violations, its report lists 0"):
        trimdec.route_violations(case("flow_route_two.log"), "")
    with pytest.raises(trimdec.FlowError, match="counted 0 violations, its report lists 2"):
        trimdec.route_violations(case("flow_route_clean.log"), case("flow_route_two.rpt"))


def test_route_no_count_fails():
    with pytest.raises(trimdec.FlowError, match="no violation count"):
        trimdec.route_violations(case("flow_route_no_count.log"), "")


# --- the script -------------------------------------------------------------------------------

def test_no_flow_fails(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "trimdec.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no ORFS" in result.stderr
    assert result.stdout == ""
