# npn PCell generator tests
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")
SCRIPT = ROOT / "layout" / "npn_pcell.py"


def run_generator(*arguments, environment=None):
    assert KLAYOUT_PYTHON, "PYTHON_EXE must name KLayout's Python"
    result = subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                            timeout=120, env=environment)
    print(result.stdout, result.stderr)
    return result


def read_device(path):
    """Top cell name and emitter windows of a written device, read in KLayout's Python."""
    script = ("import sys, klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv[1])\n"
              "tops = layout.top_cells()\nwindows = db.Region(tops[0].begin_shapes_rec(layout.layer(33, 0)))\n"
              "print(len(tops), tops[0].name, windows.merged().count(), round(windows.bbox().height() * layout.dbu, 3))\n")
    result = subprocess.run([KLAYOUT_PYTHON, "-c", script, str(path)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def test_writes_one_device(tmp_path):
    result = run_generator(tmp_path / "npn.gds", 5, 0.9, "npn13G2_nx5")
    assert result.returncode == 0
    assert read_device(tmp_path / "npn.gds") == ["1", "npn13G2_nx5", "5", "0.9"]


def test_no_arguments():
    assert run_generator().returncode == 2


def test_garbled_count(tmp_path):
    result = run_generator(tmp_path / "npn.gds", "five", 0.9, "npn")
    assert result.returncode == 2
    assert "ERROR" in result.stdout
    assert not (tmp_path / "npn.gds").exists()


def test_missing_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run_generator(tmp_path / "npn.gds", 5, 0.9, "npn", environment=environment)
    assert result.returncode == 2
    assert "no sg13g2_pycell_lib" in result.stdout
