# ----------------------------------------------------------------------------------------------
# test_logic_sim.py     the logic bench in Icarus on the RTL, clean and faulty
# ----------------------------------------------------------------------------------------------
import importlib.util
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "trim_decoder.sv")
FAULT = os.path.join(ROOT, "tests", "faults", "trimdec_sign_bit.patch")

spec = importlib.util.spec_from_file_location("logic_run", os.path.join(ROOT, "logic", "run.py"))
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

# the model at tt, VIN 3.6 V, no load, phase 2 (a block fit with the held Gm); VSG0 puts the
# DC VOUT at code 0 at VREF / BETA0
MODEL = {"GM": 199.684e-6, "G_GND": 173.42e-9, "G_VIN": 17.755e-9, "CC": 40.005e-12,
         "VOS": 0.0, "VIN0": 3.6, "VGATE0": 2.722, "GM_P": 1.4127e-3, "GDS_P": 4.892e-6,
         "CGS": 2.454e-12, "CGD": 0.417e-12, "CL": 100e-12, "I_BLEED": 50e-6,
         "G_DIV": 0.8e-6, "BETA0": 384 / 461, "BETA_STEP": 1 / 461, "VREF": 1.0}
VOUT0 = MODEL["VREF"] / MODEL["BETA0"]
MODEL["VSG0"] = (MODEL["VIN0"] - MODEL["VGATE0"]
                 - (MODEL["I_BLEED"] + MODEL["G_DIV"] * VOUT0
                    - MODEL["GDS_P"] * (MODEL["VIN0"] - VOUT0)) / MODEL["GM_P"])


def test_clean_rtl_passes(tmp_path):
    assert logic_run.simulate("logic_tb", "rtl", [RTL], str(tmp_path), MODEL) == 0
    assert logic_run.simulate("reset_tb", "rtl", [RTL], str(tmp_path)) == 0


def test_offset_moves_the_expected_vout(tmp_path):
    # VOS of 2 mV moves VOUT by 0.2 %: the bench follows it with VREF + VOS
    assert logic_run.simulate("logic_tb", "rtl", [RTL], str(tmp_path),
                              dict(MODEL, VOS=2e-3)) == 0


def test_unset_model_fails(tmp_path):
    model = dict(MODEL)
    del model["G_GND"]
    with pytest.raises(RuntimeError):
        logic_run.simulate("logic_tb", "rtl", [RTL], str(tmp_path), model)
    with pytest.raises(RuntimeError):
        logic_run.simulate("logic_tb", "rtl", [RTL], str(tmp_path))


def test_sign_bit_fault_fails_every_code(tmp_path):
    # both checks fail at each of the 32 codes: every code selects a tap 16 codes away
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=patch, check=True)
    rtl = str(copy / "rtl" / "trim_decoder.sv")
    assert logic_run.simulate("logic_tb", "rtl", [rtl], str(tmp_path), MODEL) == 64
