# Subcircuit against extraction tests
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"


def run_check(schematic, extracted, cell):
    result = subprocess.run([sys.executable, str(ROOT / "checks" / "netlist_check.py"),
                             str(CASES / schematic), str(CASES / extracted), cell],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("schematic, extracted, cell, code", [
    ("pair_schematic.spice", "pair_layout.spice", "pair", 0),
    ("ring_schematic.spice", "ring_layout.spice", "ring", 0),
    ("pair_schematic.spice", "pair_layout_short.spice", "pair", 1),
    ("pair_schematic_long.spice", "pair_layout.spice", "pair", 1),
    ("ring_schematic.spice", "ring_layout_renamed.spice", "ring", 1),
    ("ring_layout_renamed.spice", "ring_schematic.spice", "ring", 1),
    ("pair_schematic.spice", "absent.spice", "pair", 2),
    ("pair_schematic.spice", "garbled.spice", "pair", 2),
    ("pair_schematic.spice", "unended.spice", "pair", 2),
    ("pair_schematic.spice", "pair_layout.spice", "other", 2),
    ("unit_schematic.spice", "unit_layout.spice", "unit", 0),
    ("unit_schematic.spice", "unit_layout_no_resistor.spice", "unit", 1),
    ("unit_schematic.spice", "unit_layout_flipped.spice", "unit", 1),
    ("unit_schematic.spice", "unit_layout_garbled.spice", "unit", 2),
    ("bank_schematic.spice", "bank_layout.spice", "bank", 0),
    ("bank_schematic.spice", "bank_layout_swapped.spice", "bank", 1),
    ("bank_schematic_pins.spice", "bank_layout.spice", "bank", 2),
    ("bank_schematic_loop.spice", "bank_layout.spice", "bank", 2),
    ("npn_schematic.spice", "npn_layout.spice", "npnpair", 0),
    ("npn_schematic.spice", "npn_layout_kit_order.spice", "npnpair", 0),
    ("npn_schematic.spice", "npn_layout_swapped.spice", "npnpair", 1),
    ("npn_schematic.spice", "npn_layout_long.spice", "npnpair", 1),
    ("npn_schematic.spice", "npn_layout_long_kit_order.spice", "npnpair", 1),
    ("npn_schematic.spice", "npn_layout_missing.spice", "npnpair", 1),
    ("npn_schematic.spice", "npn_layout_substrate.spice", "npnpair", 1),
])
def test_case(schematic, extracted, cell, code):
    assert run_check(schematic, extracted, cell).returncode == code


def test_short_layout_names_the_device():
    result = run_check("pair_schematic.spice", "pair_layout_short.spice", "pair")
    assert "gate LP: 4 fingers in the subcircuit, 3 in the layout" in result.stdout


def test_long_schematic_names_the_device():
    result = run_check("pair_schematic_long.spice", "pair_layout.spice", "pair")
    assert "gate LN: 5 fingers in the subcircuit, 4 in the layout" in result.stdout


def test_unit_counts_fingers_of_every_kind():
    result = run_check("unit_schematic.spice", "unit_layout.spice", "unit")
    assert "8 devices with 8 fingers agree" in result.stdout


def test_missing_resistor_names_the_device():
    result = run_check("unit_schematic.spice", "unit_layout_no_resistor.spice", "unit")
    assert "rppd W=500 nm L=20000 nm on PU SN VSS: 1 devices in the subcircuit, 0 in the layout" in result.stdout


def test_flipped_capacitor_names_the_plates():
    result = run_check("unit_schematic.spice", "unit_layout_flipped.spice", "unit")
    assert "cap_cmim W=7600 nm L=7600 nm on LN SN: 1 devices in the subcircuit, 0 in the layout" in result.stdout


def test_no_arguments():
    result = subprocess.run([sys.executable, str(ROOT / "checks" / "netlist_check.py")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2


def test_npn_pair_notes_the_emitters():
    result = run_check("npn_schematic.spice", "npn_layout.spice", "npnpair")
    assert "emitter nets and emitter counts of 2 npn13G2 are not compared" in result.stdout
    assert "PASS npnpair: ports agree, 2 devices" in result.stdout


def test_swapped_npn_names_the_device():
    result = run_check("npn_schematic.spice", "npn_layout_swapped.spice", "npnpair")
    assert "npn13g2 LE=900 nm, collector C2, base B2, substrate VSS: 1 devices in the subcircuit, 0 in the layout" in result.stdout


def test_long_npn_names_its_length():
    result = run_check("npn_schematic.spice", "npn_layout_long.spice", "npnpair")
    assert "npn13g2 LE=1000 nm, collector C1, base B1, substrate VSS: 0 devices in the subcircuit, 1 in the layout" in result.stdout
