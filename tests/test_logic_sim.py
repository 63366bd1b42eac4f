# ----------------------------------------------------------------------------------------------
# test_logic_sim.py     the logic bench in Icarus on the RTL, clean and faulty
# ----------------------------------------------------------------------------------------------
import importlib.util
import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "trim_decoder.sv")
FAULT = os.path.join(ROOT, "tests", "faults", "trimdec_sign_bit.patch")

spec = importlib.util.spec_from_file_location("logic_run", os.path.join(ROOT, "logic", "run.py"))
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def test_clean_rtl_passes(tmp_path):
    assert logic_run.simulate("logic_tb", "rtl", [RTL], str(tmp_path)) == 0
    assert logic_run.simulate("reset_tb", "rtl", [RTL], str(tmp_path)) == 0


def test_sign_bit_fault_fails_every_code(tmp_path):
    # both checks fail at each of the 32 codes: every code selects a tap 16 codes away
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=patch, check=True)
    rtl = str(copy / "rtl" / "trim_decoder.sv")
    assert logic_run.simulate("logic_tb", "rtl", [rtl], str(tmp_path)) == 64
