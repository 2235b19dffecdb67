# Shared test helpers
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import simulate  # noqa: E402


def kit_or_fail():
    """Fail, never skip, where a tool or the kit's ngspice setup is missing."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    simulate.kit()


def kit_models(folder):
    """Copy the kit's ngspice setup into a run folder and return the line that takes its lv MOS at tt."""
    kit_or_fail()
    ngspice = simulate.kit() / "libs.tech" / "ngspice"
    shutil.copy(ngspice / ".spiceinit", Path(folder) / ".spiceinit")
    return f".lib {ngspice / 'models' / 'cornerMOSlv.lib'} mos_tt\n"


def written(cell, command):
    """A subcircuit written by the quelt package, as the layout build writes it."""
    script = (f"lappend auto_path {{{ROOT / 'tcl'}}}\npackage require quelt\n"
              f"namespace eval quelt {{variable sizes [dict create]}}\nsource {{{ROOT / 'layout' / 'sizes.tcl'}}}\n"
              f"quelt::netlist::begin {cell}\n{command}\nputs -nonewline [quelt::netlist::text]\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def klayout_python():
    """KLayout's Python, which the layout checks and case generators run in."""
    python = os.environ.get("PYTHON_EXE", "")
    assert python, "PYTHON_EXE must name KLayout's Python"
    return python


def run_layout_check(script, *arguments, environment=None):
    """Run a check of checks/ in KLayout's Python and print what it printed."""
    result = subprocess.run([klayout_python(), str(ROOT / "checks" / script), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120, env=environment)
    print(result.stdout, result.stderr)
    return result


def layout_cases(generator, folder):
    """Write the GDS cases of a generator of tests/cases into folder."""
    subprocess.run([klayout_python(), str(ROOT / "tests" / "cases" / generator), str(folder)],
                   check=True, timeout=120)
    return folder
