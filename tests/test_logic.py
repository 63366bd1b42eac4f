# ----------------------------------------------------------------------------------------------
# test_logic.py         the logic bench's reading of its testbench logs
# ----------------------------------------------------------------------------------------------
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("logic_run", os.path.join(ROOT, "logic", "run.py"))
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def case(name):
    return open(os.path.join(CASES, name)).read()


# known answers
def test_failures_known_answer():
    assert logic_run.result(case("logic_failures_3.log"), "logic_tb", "failures") == 3


def test_unknown_outputs_known_answer():
    assert logic_run.result(case("logic_unknown_76.log"), "reset_tb", "unknown_outputs") == 76


def test_count_reads_its_own_name_only():
    text = "failures_rtl = 5\nunknown_outputs = 7\nfailures = 2\n"
    assert logic_run.count(text, "failures") == 2
    assert logic_run.count(text, "unknown_outputs") == 7


# logs that must fail
def test_no_count_fails():
    with pytest.raises(ValueError):
        logic_run.count(case("logic_no_count.log"), "failures")
    with pytest.raises(ValueError):
        logic_run.result(case("logic_unknown_76.log"), "reset_tb", "failures")


def test_log_cut_before_its_end_fails():
    assert logic_run.count(case("logic_cut.log"), "failures") == 1
    with pytest.raises(ValueError):
        logic_run.result(case("logic_cut.log"), "logic_tb", "failures")


def test_end_of_another_testbench_fails():
    with pytest.raises(ValueError):
        logic_run.result(case("logic_failures_3.log"), "reset_tb", "failures")


def test_garbled_count_fails():
    with pytest.raises(ValueError):
        logic_run.result(case("logic_garbled.log"), "logic_tb", "failures")
    for value in ("", "-1", "2.5", "1e3", "nan"):
        with pytest.raises(ValueError):
            logic_run.count(f"failures = {value}\n", "failures")


def test_two_counts_fail():
    with pytest.raises(ValueError):
        logic_run.result(case("logic_two_counts.log"), "logic_tb", "failures")
    with pytest.raises(ValueError):
        logic_run.count("failures = 2\nfailures = 0\n", "failures")
