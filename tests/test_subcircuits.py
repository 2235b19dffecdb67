# Subcircuit check tests
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "subcircuits"
EXPECT = ["--expect", "quelt_vco_core", "quelt_vco_drv"]


def check(name, *extra):
    print(f"subcircuits: checking {name}")
    result = subprocess.run([sys.executable, str(ROOT / "checks" / "subcircuits.py"), str(CASES / name), "quelt_vco",
                             *extra], capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_whole_netlist_passes():
    result = check("whole.spice", *EXPECT)
    assert result.returncode == 0
    assert "defines 4 subcircuits once each: quelt_ccpair quelt_vco quelt_vco_core quelt_vco_drv" in result.stdout


@pytest.mark.parametrize("name, problem", [
    ("twice.spice", "subcircuit quelt_ccpair defined 2 times"),
    ("undefined.spice", "instance xpair names quelt_ccpair, which is not defined"),
    ("empty.spice", "subcircuit quelt_vco_core holds no element"),
    ("garbled.spice", "continuation with no line before it"),
])
def test_faulty_netlist_fails(name, problem):
    result = check(name, *EXPECT)
    assert result.returncode == 1
    assert problem in result.stdout


def test_missing_expected_subcircuit_fails():
    result = check("whole.spice", "--expect", "quelt_vco_core", "quelt_vco_buffer")
    assert result.returncode == 1
    assert "no subcircuit quelt_vco_buffer" in result.stdout


def test_missing_file_fails():
    result = check("no_such.spice")
    assert result.returncode == 1
    assert "FAIL" in result.stdout
