# Core wiring study tests
import math

import numpy as np
import pytest

from helpers import ROOT, kit_or_fail
import core_wiring

CASES = ROOT / "tests" / "cases" / "core_wiring"
PARTS = {name: CASES / f"{name}.spice" for name in core_wiring.PARTS}
OMEGA = 2 * math.pi * 10e9


def table(code, c, g, frequencies=(9.5e9, 10e9, 10.5e9)):
    """One code's sweep with the given capacitance and conductance at every frequency."""
    frequency = np.array(frequencies)
    return {"frequency": frequency, "code_n": np.full(len(frequency), float(code)),
            "g": np.full(len(frequency), g), "b": OMEGA * c * np.ones(len(frequency))}


def test_cells_netlist_takes_the_top_and_each_extracted_cell_once(tmp_path):
    print("core_wiring test: the core's schematic on its extracted stand-in cells")
    path = core_wiring.cells_netlist(CASES / "written.spice", PARTS, tmp_path / "cells.spice")
    found = core_wiring.subcircuits(path.read_text(), path)
    assert sorted(found) == sorted(["quelt_vco_core", *core_wiring.PARTS])
    assert "C1 LP LN 60f" in found["quelt_ccpair"]
    assert "RD2 VDD VB 30k" in found["quelt_vco_core"]


@pytest.mark.parametrize("written, parts, message", [
    ("other.spice", PARTS, "places"),
    ("missing.spice", PARTS, "missing netlist"),
    ("quelt_finecap.spice", PARTS, "no subcircuit quelt_vco_core"),
    ("written.spice", {**PARTS, "quelt_finecap": CASES / "missing.spice"}, "missing netlist"),
    ("written.spice", {**PARTS, "quelt_finecap": CASES / "quelt_pmirror.spice"}, "no subcircuit quelt_finecap"),
    ("written.spice", {**PARTS, "quelt_finecap": CASES / "twice.spice"}, "written twice"),
    ("written.spice", {**PARTS, "quelt_finecap": CASES / "open.spice"}, "has no .ends"),
])
def test_cells_netlist_refuses_what_it_cannot_wire(tmp_path, written, parts, message):
    print(f"core_wiring test: {written} with {sorted(str(path.name) for path in parts.values())}")
    with pytest.raises(core_wiring.WiringError, match=message):
        core_wiring.cells_netlist(CASES / written, parts, tmp_path / "cells.spice")


def test_admittance_reads_each_code_at_ten_gigahertz():
    figures = core_wiring.admittance([table(0, 300e-15, -1e-2), table(7, 500e-15, -9e-3)])
    assert figures[0]["c"] == pytest.approx(300e-15)
    assert figures[7]["g"] == pytest.approx(-9e-3)


@pytest.mark.parametrize("tables, message", [
    ([table(0, 300e-15, 0.0, (9.5e9, 10.01e9)), table(7, 500e-15, 0.0, (9.5e9, 10.01e9))], "no point at 10 GHz"),
    ([table(0, 300e-15, 0.0), table(0, 500e-15, 0.0)], "swept twice"),
    ([table(0, 300e-15, 0.0)], "expected \\[0, 7\\]"),
    ([table(0, -1e-15, 0.0), table(7, 500e-15, 0.0)], "not capacitive"),
])
def test_admittance_refuses_a_garbled_sweep(tables, message):
    with pytest.raises(core_wiring.WiringError, match=message):
        core_wiring.admittance(tables)


def test_a_sweep_that_mixes_codes_fails():
    mixed = table(0, 300e-15, 0.0)
    mixed["code_n"][1] = 7.0
    with pytest.raises(core_wiring.WiringError, match="mixes codes"):
        core_wiring.admittance([mixed, table(7, 500e-15, 0.0)])


@pytest.mark.parametrize("first, second", [(6e-15, 9e-15), (9e-15, 6e-15)])
def test_the_worst_code_is_the_larger_wiring_in_either_order(first, second):
    core = {0: {"c": 300e-15 + first, "g": 1e-4}, 7: {"c": 500e-15 + second, "g": 3e-4}}
    cells = {0: {"c": 300e-15, "g": 0.0}, 7: {"c": 500e-15, "g": 0.0}}
    wiring = core_wiring.difference(core, cells)
    assert core_wiring.worst(wiring) == (0 if first > second else 7)
    assert wiring[7]["g"] == pytest.approx(3e-4)


@pytest.mark.parametrize("capacitance, expected", [(9.99e-15, True), (10e-15, True), (10.01e-15, False)])
def test_allowance_holds_up_to_ten_femtofarads(capacitance, expected):
    assert core_wiring.within(capacitance) is expected


def test_report_says_over_just_past_the_allowance():
    core = {0: {"c": 310.01e-15, "g": 0.0}, 7: {"c": 505e-15, "g": 0.0}}
    cells = {0: {"c": 300e-15, "g": 0.0}, 7: {"c": 500e-15, "g": 0.0}}
    lines, ok = core_wiring.report(core, cells)
    assert not ok
    assert lines[-1].endswith("10.01 fF at code 0, over the 10 fF allowance")


def test_stand_in_core_shows_its_five_femtofarads_of_wiring(tmp_path):
    kit_or_fail()
    print("core_wiring test: ngspice on the stand-in core and cells")
    cells = core_wiring.cells_netlist(CASES / "written.spice", PARTS, tmp_path / "cells.spice")
    core = core_wiring.run("core", CASES / "core.spice", tmp_path)
    parts = core_wiring.run("cells", cells, tmp_path)
    wiring = core_wiring.difference(core, parts)
    for code in core_wiring.CODES:
        assert core[code]["c"] == pytest.approx(155e-15, rel=1e-3)
        assert wiring[code]["c"] == pytest.approx(5e-15, abs=0.01e-15)
        assert wiring[code]["g"] == pytest.approx(0.0, abs=1e-9)


def test_main_fails_without_the_extracted_core(tmp_path, capsys):
    status = core_wiring.main(["--core", str(tmp_path / "none.spice"), "--build", str(tmp_path)])
    assert status == 1
    assert "core_wiring: FAIL missing netlist" in capsys.readouterr().out
