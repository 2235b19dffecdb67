# Pair parasitics study tests
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pair_parasitics"
sys.path.insert(0, str(ROOT / "sizing"))

from helpers import kit_or_fail  # noqa: E402
import pair_parasitics  # noqa: E402
import tank  # noqa: E402

KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")


def small():
    return pair_parasitics.read(CASES / "small.spice")


def body(text):
    """Device, resistor and capacitor lines of a netlist, each as its words."""
    return [line.split() for line in text.splitlines() if line and line[0] in "XRC"]


# Netlist paths and couplings

def test_every_resistor_and_capacitor_is_classed_by_hand():
    print("pair_parasitics test: the small case's resistors by path and capacitors by coupling")
    capacitance, count = small().totals()
    assert count == {"gate": 2, "drain": 2, "rails": 2, "source": 1, "substrate": 1}
    assert capacitance["LP-LN"] == pytest.approx(2.25e-15)
    assert capacitance["LP-VSS"] == pytest.approx(3e-15)
    assert capacitance["LN-VSS"] == pytest.approx(3.5e-15)


def test_shorting_the_gate_path_merges_each_gate_into_its_rail():
    print("pair_parasitics test: gate resistors shorted")
    lines = body(small().variant(short={"gate"}))
    devices = [line for line in lines if line[0].startswith("X")]
    assert [device[1:5] for device in devices] == [["LP__d", "LN__rail", "VSS__s", "VSS__b"],
                                                   ["LN__d", "LP__rail", "VSS__s", "VSS__b"]]
    assert sorted(line[0] for line in lines if line[0].startswith("R")) == ["Rw0", "Rw1", "Rw3", "Rw4", "Rw6", "Rw7"]
    assert ["Cw3", "LP__rail", "LN__d"] == [line for line in lines if line[0] == "Cw3"][0][:3]


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_shorting_everything_keeps_the_port_names_in_either_order(order, tmp_path):
    print(f"pair_parasitics test: every resistor shorted, resistors {order}")
    text = (CASES / "small.spice").read_text()
    if order == "reversed":
        lines = text.splitlines()
        resistors = [line for line in lines if line.startswith("R")]
        others = [line for line in lines if not line.startswith("R")]
        at = others.index(".ends quelt_ccpair")
        text = "\n".join(others[:at] + resistors[::-1] + others[at:]) + "\n"
    lines = body(pair_parasitics.Extracted(text).variant(short=set(pair_parasitics.PATHS)))
    assert [line[1:5] for line in lines if line[0].startswith("X")] == [["LP", "LN", "VSS", "VSS"], ["LN", "LP", "VSS", "VSS"]]
    assert not [line for line in lines if line[0].startswith("R")]
    assert [line[:3] for line in lines if line[0].startswith("C")] == [
        ["Cw0", "LP", "LN"], ["Cw1", "LP", "VSS"], ["Cw2", "LN", "VSS"], ["Cw3", "LP", "LN"]]


def test_dropping_a_coupling_removes_only_its_capacitors():
    print("pair_parasitics test: LP-LN capacitors dropped")
    lines = body(small().variant(drop={"LP-LN"}))
    assert [line[0] for line in lines if line[0].startswith("C")] == ["Cw1", "Cw2"]
    assert len([line for line in lines if line[0].startswith("R")]) == 8


@pytest.mark.parametrize("change, message", [
    ({"short": {"poly"}}, "unknown resistor path 'poly'"),
    ({"drop": {"LP-LP"}}, "unknown coupling 'LP-LP'"),
])
def test_unknown_parts_are_refused(change, message):
    with pytest.raises(pair_parasitics.StudyError, match=message):
        small().variant(**change)


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "unparsed value"),
    ("inductor.spice", "unparsed line"),
    ("no_device.spice", "no MOS device"),
    ("unended.spice", "no .ends"),
    ("other_cell.spice", "is not quelt_ccpair LP LN VSS"),
    ("missing.spice", "missing netlist"),
])
def test_bad_netlists_fail(name, message):
    print(f"pair_parasitics test: {name} must fail")
    with pytest.raises(pair_parasitics.StudyError, match=message):
        pair_parasitics.read(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("two_nets.spice", "joins LP__a and LN__b of two nets"),
    ("one_net.spice", "lies within net LP"),
    ("stray_node.spice", "belongs to no port"),
])
def test_wiring_that_breaks_the_nets_fails(name, message):
    print(f"pair_parasitics test: {name} must fail")
    with pytest.raises(pair_parasitics.StudyError, match=message):
        pair_parasitics.read(CASES / name).totals()


# Capacitance split by piece

def test_split_sums_pieces_in_either_order_and_drops_capacitance_within_a_net():
    print("pair_parasitics test: split of a hand-written extraction")
    sums = pair_parasitics.split((CASES / "split.spice").read_text())
    vss = ("VSS", "")
    assert sums == {
        (("LP", "drain"), vss): pytest.approx(1e-15),
        (("LN", "drain"), vss): pytest.approx(1e-15),
        (("LP", "drain"), ("LN", "gate poly")): pytest.approx(0.75e-15),
        (("LN", "metal3"), vss): pytest.approx(2e-15),
        (("LP", "rail"), ("LN", "rail")): pytest.approx(0.125e-15),
    }
    shares = pair_parasitics.differential(sums)
    assert shares == {"drain": pytest.approx(0.5e-15), "metal3": pytest.approx(0.5e-15),
                      "drain to gate poly, across": pytest.approx(0.75e-15), "rail, across": pytest.approx(0.125e-15)}


@pytest.mark.parametrize("name, message", [
    ("split_stray.spice", "neither a labelled piece nor VSS"),
    ("split_garbled.spice", "unparsed capacitor"),
    ("split_empty.spice", "no capacitor"),
])
def test_bad_splits_fail(name, message):
    with pytest.raises(pair_parasitics.StudyError, match=message):
        pair_parasitics.split((CASES / name).read_text())


def tiny(path, nets, child=False):
    assert KLAYOUT_PYTHON, "PYTHON_EXE must name KLayout's Python"
    path.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([KLAYOUT_PYTHON, str(CASES / "tiny_layout.py"), str(path), nets, *(["child"] if child else [])],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return path


def split_tool(*arguments):
    assert KLAYOUT_PYTHON, "PYTHON_EXE must name KLayout's Python"
    result = subprocess.run([KLAYOUT_PYTHON, str(ROOT / "sizing" / "pair_split.py"), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def test_split_tool_cuts_the_vias_and_names_every_piece(tmp_path):
    print("pair_split test: the tiny layout's pieces")
    result = split_tool(tiny(tmp_path / "tiny.gds", "LP,LN"), tmp_path / "out.gds")
    assert result.returncode == 0
    assert "8 vias and gate contacts cut" in result.stdout
    for net in ("LP", "LN"):
        for kind in ("drain", "gate_metal", "gate_poly", "metal3", "rail"):
            assert f"{net}_{kind} 1" in result.stdout


@pytest.mark.parametrize("nets, child, code, message", [
    ("LP,", False, 1, "no Metal3 piece under each of the labels"),
    ("LP,LN", True, 1, "is not one flat cell"),
])
def test_split_tool_refuses_layouts_it_cannot_split(tmp_path, nets, child, code, message):
    result = split_tool(tiny(tmp_path / "tiny.gds", nets, child), tmp_path / "out.gds")
    assert result.returncode == code
    assert message in result.stdout


def test_split_tool_needs_two_paths():
    assert split_tool().returncode == 2


def test_mirrored_nets_split_alike_whichever_side_each_takes(tmp_path):
    kit_or_fail()
    print("pair_parasitics test: Magic split of the tiny layout, LP on the left and then on the right")
    first = pair_parasitics.layers(tiny(tmp_path / "a" / "tiny.gds", "LP,LN"), tmp_path / "a")
    second = pair_parasitics.layers(tiny(tmp_path / "b" / "tiny.gds", "LN,LP"), tmp_path / "b")
    vss = ("VSS", "")
    for kind in ("drain", "gate metal", "gate poly", "metal3", "rail"):
        assert first[(("LP", kind), vss)] > 0
        assert first[(("LP", kind), vss)] == pytest.approx(first[(("LN", kind), vss)], rel=1e-6)
        assert first[(("LP", kind), vss)] == pytest.approx(second[(("LP", kind), vss)], rel=1e-6)
    assert first[(("LP", "metal3"), ("LN", "metal3"))] > 0


def test_layers_fail_where_the_split_fails(tmp_path):
    kit_or_fail()
    with pytest.raises(pair_parasitics.StudyError, match="pair_split.py failed"):
        pair_parasitics.layers(tiny(tmp_path / "tiny.gds", "LP,"), tmp_path)
    with pytest.raises(pair_parasitics.StudyError, match="missing layout"):
        pair_parasitics.layers(tmp_path / "none.gds", tmp_path)


# Figures

def sweep(low=8e9, high=10e9):
    frequency = np.array([low, (low + high) / 2, high])
    return {"frequency": frequency, "g": np.full(3, -1e-3), "b": 2 * np.pi * frequency * 100e-15}


def test_figures_take_capacitance_and_add_back_half_of_gm():
    print("pair_parasitics test: 100 fF and -1 mS with gm 4 mS give 100 fF and 1 mS of loss")
    result = pair_parasitics.figures(sweep(), 4e-3)
    assert result["c"] == pytest.approx(100e-15)
    assert result["loss"] == pytest.approx(1e-3)


def test_figures_outside_the_sweep_fail():
    with pytest.raises(tank.BudgetError):
        pair_parasitics.figures(sweep(9e9, 10e9), 4e-3)


@pytest.mark.parametrize("extracted, written", [((10e-15, 1e-3), (8e-15, 0.5e-3)), ((8e-15, 0.5e-3), (10e-15, 1e-3))])
def test_shares_are_extracted_less_each_row_with_either_sign(extracted, written):
    point = ("slow", 1.08)
    data = {"results": {(point, "extracted"): {"c": extracted[0], "loss": extracted[1]},
                        (point, "written"): {"c": written[0], "loss": written[1]}}}
    rows = {row["name"]: row for row in pair_parasitics.table(data, (point,))}
    assert rows["written"]["c_share"] == pytest.approx(extracted[0] - written[0])
    assert rows["written"]["loss_share"] == pytest.approx(extracted[1] - written[1])
    assert rows["extracted"]["c_share"] == 0


def test_wire_capacitance_is_measured_at_its_differential_value(tmp_path, monkeypatch):
    kit_or_fail()
    print("pair_parasitics test: 2 fF across and 3 and 5 fF to VSS on a kit pair add 4 fF and no loss")
    keep = ("LP-LN C removed", "C to VSS removed", "all C removed")
    monkeypatch.setattr(pair_parasitics, "VARIANTS", {name: pair_parasitics.VARIANTS[name] for name in keep})
    point = ("tt", 1.2)
    data = pair_parasitics.study(tmp_path, CASES / "written.spice", CASES / "wires.spice",
                                 ROOT / "tests" / "cases" / "sizing" / "ideal_mirror.spice", 122.5, 20, points=(point,))
    rows = {row["name"]: row for row in pair_parasitics.table(data, (point,))}
    assert rows["all C removed"]["c_share"] == pytest.approx(4e-15, rel=1e-3)
    assert rows["LP-LN C removed"]["c_share"] == pytest.approx(2e-15, rel=1e-3)
    assert rows["C to VSS removed"]["c_share"] == pytest.approx(2e-15, rel=1e-3)
    assert abs(rows["all C removed"]["loss_share"]) < 1e-9

    # The written pair is the same two devices without the wiring
    assert rows["written"]["c_share"] == pytest.approx(4e-15, rel=1e-3)


def test_command_fails_on_a_missing_input(tmp_path, capsys):
    assert pair_parasitics.main(["--written", str(tmp_path / "none.spice"), "--build", str(tmp_path)]) == 1
    assert "pair_parasitics: FAIL missing input" in capsys.readouterr().out
