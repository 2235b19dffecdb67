# Block schematic netlist tests
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from helpers import written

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


# Core schematic
CORE = "build/spice/quelt_vco_core.spice"
CORE_PORTS = "VDD VSS IBIAS B0 B1 B2 VTUNE LP LN LCT"
PRIMITIVES = ("quelt_ccpair", "quelt_pmirror", "quelt_capbank3", "quelt_finecap")


def copy_core_project(folder):
    """The files that the core's netlist rule reads, with stand-ins for the primitives' written subcircuits.

    The primitives' layouts are stamped older than their subcircuits, so that make takes both as built."""
    copy_project(folder)
    for name in ("gds", "spice"):
        (folder / "build" / name).mkdir(parents=True, exist_ok=True)
    for cell in PRIMITIVES:
        (folder / "build" / "gds" / f"{cell}.gds").write_text("")
    for cell in PRIMITIVES:
        shutil.copy(ROOT / "tests" / "cases" / "core_schematic" / f"{cell}.spice", folder / "build" / "spice")
    return folder


def core_sizes():
    text = (ROOT / "layout" / "sizes.tcl").read_text()
    body = re.search(r"quelt_vco_core \{(.*?)\}", text, re.S).group(1).split()
    return dict(zip(body[::2], map(float, body[1::2])))


def test_core_netlist_takes_sizes_and_each_subcircuit_once(tmp_path):
    folder = copy_core_project(tmp_path)
    assert netlist(folder, CORE).returncode == 0
    text = (folder / CORE).read_text()
    assert f".subckt quelt_vco_core {CORE_PORTS}\n" in text
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert sorted(names) == sorted(["quelt_vco_core", "quelt_capbank3_unit", *PRIMITIVES])
    size = core_sizes()
    units = re.findall(r"^XRD\d+ (\S+) (\S+) VSS rppd w=0.5e-6 l=(\S+) ", text, re.M)
    assert len(units) == size["lower"] + size["upper"]
    assert {float(length) for _, _, length in units} == {size["resistor"] * 1e-6}
    assert sum(1 for ends in units if "VB" in ends[:2]) == 2
    decap = re.search(r"^XCVB VSS VB cap_cmim w=(\S+) l=(\S+) ", text, re.M)
    assert decap and float(decap.group(1)) == pytest.approx(size["decap"] * 1e-6)
    for line in ("xpair LP LN VSS quelt_ccpair", "xmirror VDD IBIAS LCT VSS quelt_pmirror",
                 "xbank LP LN B0 B1 B2 VB VDD VSS quelt_capbank3", "xfine LP LN VTUNE VDD VSS quelt_finecap"):
        assert f"\n{line}\n" in text


@pytest.mark.parametrize("old, new", [
    (" lower 9 ", " lower 8 "),
    (" upper 3 ", " upper 4 "),
    ("fixed 0 ", "fixed 5 "),
])
def test_core_netlist_fails_on_a_count_that_the_schematic_does_not_draw(tmp_path, old, new):
    folder = copy_core_project(tmp_path)
    path = folder / "layout" / "sizes.tcl"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    result = netlist(folder, CORE)
    assert result.returncode != 0
    assert "xschem: FAIL" in result.stdout
    assert not (folder / CORE).exists()


def test_core_netlist_fails_on_a_subcircuit_written_twice(tmp_path):
    folder = copy_core_project(tmp_path)
    path = folder / "build" / "spice" / "quelt_finecap.spice"
    path.write_text(path.read_text() + (ROOT / "tests" / "cases" / "core_schematic" / "quelt_ccpair.spice").read_text())
    result = netlist(folder, CORE)
    assert result.returncode != 0
    assert "holds subcircuits twice: quelt_ccpair" in result.stdout
    assert not (folder / CORE).exists()


def test_core_netlist_fails_without_a_primitive_symbol(tmp_path):
    folder = copy_core_project(tmp_path)
    (folder / "xschem" / "quelt_finecap.sym").unlink()
    result = netlist(folder, CORE)
    assert result.returncode != 0
    assert "No rule to make target 'xschem/quelt_finecap.sym'" in result.stderr


def test_core_netlist_fails_on_a_symbol_that_xschem_cannot_find(tmp_path):
    folder = copy_core_project(tmp_path)
    path = folder / "xschem" / "quelt_vco_core.sch"
    path.write_text(path.read_text().replace("C {quelt_finecap.sym}", "C {quelt_no_such_cell.sym}"))
    result = netlist(folder, CORE)
    assert result.returncode != 0
    assert "IS MISSING" in result.stdout
    assert not (folder / CORE).exists()


def symbol_pins(path):
    """Pin names of an xschem symbol in the order that it netlists them."""
    return re.findall(r"^B 5 [-0-9. ]+\{name=(\S+) dir=", path.read_text(), re.M)


@pytest.mark.parametrize("cell, command", [
    ("quelt_ccpair", "quelt::ccpair::subcircuit [dict get $quelt::sizes quelt_ccpair]"),
    ("quelt_pmirror", "quelt::pmirror::subcircuit [dict get $quelt::sizes quelt_pmirror]"),
    ("quelt_capbank3", "quelt::capbank::subcircuit [dict get $quelt::sizes quelt_capunit] 3"),
    ("quelt_finecap", "quelt::finecap::subcircuit [dict get $quelt::sizes quelt_finecap]"),
])
def test_primitive_symbol_takes_the_order_of_its_subcircuit(cell, command):
    text = written(cell, command)
    ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
    print(f"schematic netlist test: {cell} writes {ports}")
    assert symbol_pins(ROOT / "xschem" / f"{cell}.sym") == ports


def test_core_symbol_takes_the_order_of_the_block_table():
    assert symbol_pins(ROOT / "xschem" / "quelt_vco_core.sym") == CORE_PORTS.split()


# Assembled VCO
VCO_PORTS = "VDD VSS IBIAS B0 B1 B2 VTUNE LP LN LCT VCC IBD OUTP OUTN"


@pytest.fixture(scope="module")
def primitives():
    """The primitives' subcircuits, which the layout build writes."""
    targets = [f"build/spice/{cell}.spice" for cell in PRIMITIVES]
    print(f"schematic netlist: make {' '.join(targets)}")
    subprocess.run(["make", "-s", *targets], cwd=ROOT, check=True, capture_output=True, timeout=600)
    return {cell: (ROOT / "build" / "spice" / f"{cell}.spice").read_text() for cell in PRIMITIVES}


def copy_vco(folder, primitives):
    """The VCO's schematics and the primitives' subcircuits, which make takes as built."""
    copy_project(folder)
    shutil.copytree(ROOT / "checks", folder / "checks")
    (folder / "build" / "spice").mkdir(parents=True, exist_ok=True)
    for cell, text in primitives.items():
        (folder / "build" / "spice" / f"{cell}.spice").write_text(text)
    return folder


def netlist_vco(folder):
    target = "build/spice/quelt_vco.spice"
    keep = [word for cell in PRIMITIVES for word in ("-o", f"build/spice/{cell}.spice")]
    print(f"schematic netlist: make {target} in {folder}")
    result = subprocess.run(["make", "-s", *keep, target], cwd=folder, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def test_vco_netlist_is_whole(tmp_path, primitives):
    folder = copy_vco(tmp_path, primitives)
    assert netlist_vco(folder).returncode == 0
    text = (folder / "build" / "spice" / "quelt_vco.spice").read_text()
    assert f".subckt quelt_vco {VCO_PORTS}\n" in text
    assert "\nxcore VDD VSS IBIAS B0 B1 B2 VTUNE LP LN LCT quelt_vco_core\n" in text
    assert "\nxdriver LP LN OUTP OUTN VCC IBD VSS quelt_vco_drv\n" in text
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert sorted(names) == sorted({*PRIMITIVES, "quelt_capbank3_unit", "quelt_vco", "quelt_vco_core", "quelt_vco_drv"})


def test_vco_without_core_schematic_fails(tmp_path, primitives):
    folder = copy_vco(tmp_path, primitives)
    (folder / "xschem" / "quelt_vco_core.sch").write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    result = netlist_vco(folder)
    assert result.returncode != 0
    assert "xschem: FAIL" in result.stdout
    assert not (folder / "build" / "spice" / "quelt_vco.spice").exists()


def test_vco_with_a_subcircuit_twice_fails(tmp_path, primitives):
    twice = dict(primitives, quelt_finecap=primitives["quelt_finecap"] + primitives["quelt_ccpair"])
    result = netlist_vco(copy_vco(tmp_path, twice))
    assert result.returncode != 0
    assert "subcircuit quelt_ccpair defined 2 times" in result.stdout


def test_vco_with_missing_symbol_fails(tmp_path, primitives):
    folder = copy_vco(tmp_path, primitives)
    path = folder / "xschem" / "quelt_vco.sch"
    path.write_text(path.read_text().replace("{quelt_vco_drv.sym} 600", "{quelt_vco_buffer.sym} 600"))
    result = netlist_vco(folder)
    assert result.returncode != 0
    assert "xschem: FAIL" in result.stdout
    assert not (folder / "build" / "spice" / "quelt_vco.spice").exists()
