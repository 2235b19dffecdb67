# Block schematic netlist tests
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = "INP INN OUTP OUTN VCC IBD VSS"


def copy_project(folder):
    """The files that the netlist rule reads, in a folder of their own."""
    for name in ("Makefile", "xschem", "layout/sizes.tcl", "benches/drive.sch"):
        source = ROOT / name
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return folder


def netlist(folder, target="build/spice/quelt_vco_drv.spice"):
    print(f"schematic netlist: make {target} in {folder}")
    result = subprocess.run(["make", "-s", target], cwd=folder, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def sizes():
    text = (ROOT / "layout" / "sizes.tcl").read_text()
    body = re.search(r"quelt_vco_drv \{(.*?)\}", text, re.S).group(1).split()
    return dict(zip(body[::2], map(float, body[1::2])))


def test_netlist_takes_sizes(tmp_path):
    folder = copy_project(tmp_path)
    assert netlist(folder).returncode == 0
    text = (folder / "build" / "spice" / "quelt_vco_drv.spice").read_text()
    assert f".subckt quelt_vco_drv {PORTS}\n" in text
    size = sizes()
    tail = re.search(r"^XMT TAIL GATE VSS VSS sg13_lv_nmos w=(\S+)u l=(\S+)u ng=(\d+)", text, re.M)
    assert tail, "no tail device"
    assert float(tail.group(1)) == pytest.approx(size["tail"] * size["finger"])
    assert int(tail.group(3)) == size["tail"]
    load = re.search(r"^XRCP VCC OUTP VSS rppd w=(\S+) l=(\S+) ", text, re.M)
    assert float(load.group(2)) == pytest.approx(size["load_length"] * 1e-6)


def test_missing_size_fails(tmp_path):
    folder = copy_project(tmp_path)
    path = folder / "layout" / "sizes.tcl"
    path.write_text(path.read_text().replace(" load_length ", " load_span "))
    result = netlist(folder)
    assert result.returncode != 0
    assert "xschem: FAIL" in result.stdout
    assert not (folder / "build" / "spice" / "quelt_vco_drv.spice").exists()


def test_missing_symbol_fails(tmp_path):
    folder = copy_project(tmp_path)
    path = folder / "xschem" / "quelt_vco_drv.sch"
    path.write_text(path.read_text().replace("sg13g2_pr/sg13_lv_nmos.sym} 920", "sg13g2_pr/no_such_device.sym} 920"))
    result = netlist(folder)
    assert result.returncode != 0
    assert "IS MISSING" in result.stdout


def test_bench_without_block_symbol_fails(tmp_path):
    folder = copy_project(tmp_path)
    (folder / "xschem" / "quelt_vco_drv.sym").unlink()
    result = netlist(folder, "build/benches/drive.spice")
    assert result.returncode != 0
