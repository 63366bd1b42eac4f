# ------------------------------------------------------------------------------
# test_trim.py  tests of the trim code calculation
# ------------------------------------------------------------------------------
"""trim/trim.py: the code from one VOUT reading at code 0, and the CLI's refusals."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
import trim  # noqa: E402

A = 0.0026
CASES = ROOT / "tests" / "cases"


def vout0_for(k):
    """The VOUT at code 0 of a part whose code k gives exactly 1.2 V x (1 + A/2)."""
    return 1.2 * (1 + A * 0.5) / (1 + A * (k + 0.5))


@pytest.mark.parametrize("k", [5, -5, 0, 15, -16])
def test_known_answer(k):
    assert trim.code_for(vout0_for(k)) == k


def test_nearest_not_truncated():
    # VOUT0 a third of a step high: the code 0 VOUT is nearer 1.2 V than the code -1 one
    assert trim.code_for(1.2 * (1 + A / 3)) == 0
    assert trim.code_for(1.2 * (1 + A)) == -1


def test_clamps():
    assert trim.code_for(1.0) == 15
    assert trim.code_for(1.5) == -16


def test_bits():
    assert [trim.bits(k) for k in (-16, -1, 0, 15)] == ["10000", "11111", "00000", "01111"]


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "trim" / "trim.py"), str(path)], capture_output=True, text=True)


def test_cli_reads_bench_output():
    done = run(CASES / "trim_k5.txt")
    assert (done.returncode, done.stdout) == (0, "5\n")


@pytest.mark.parametrize("name", ["missing.txt", "trim_garbled.txt", "trim_empty.txt", "trim_two.txt", "trim_absurd.txt"])
def test_cli_refuses(name):
    done = run(CASES / name)
    assert done.returncode != 0 and done.stdout == "" and done.stderr
