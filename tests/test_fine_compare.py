# Fine array comparison tests
import math

import numpy as np
import pytest

from helpers import ROOT, kit_or_fail
import fine_compare

CASES = ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * 10e9


def sweep(q_values, g=1e-5):
    """Three VTUNE steps at 5 and 10 GHz, with the given Q at 10 GHz."""
    tune = np.array([0.15, 0.45, 0.75])
    b = np.array([[g * q / 2, g * q] for q in q_values])
    return {"tune": tune, "frequency": np.array([5e9, 10e9]), "g": np.full((3, 2), g), "b": b}


@pytest.mark.parametrize("order", [(40.0, 20.0, 30.0), (30.0, 40.0, 20.0)])
def test_figures_against_hand_values_in_either_order(order):
    print(f"fine_compare test: Q of {order} at 10 GHz")
    figures = fine_compare.figures(sweep(order))
    capacitance = [1e-5 * q / OMEGA for q in order]
    assert figures["c_max"] == pytest.approx(max(capacitance))
    assert figures["c_min"] == pytest.approx(min(capacitance))
    assert figures["range"] == pytest.approx(max(capacitance) - min(capacitance))
    assert figures["q_least"] == pytest.approx(20.0)
    assert figures["q_least_tune"] == pytest.approx([0.15, 0.45, 0.75][order.index(20.0)])


def test_a_point_that_is_no_lossy_capacitor_fails():
    data = sweep((40.0, 20.0, 30.0))
    data["g"][1, 1] = 0.0
    with pytest.raises(fine_compare.CompareError, match="not a lossy capacitor"):
        fine_compare.figures(data)


def test_a_sweep_without_ten_gigahertz_fails():
    data = sweep((40.0, 20.0, 30.0))
    data["frequency"] = np.array([5e9, 10.01e9])
    with pytest.raises(fine_compare.CompareError, match="no point at 10 GHz"):
        fine_compare.figures(data)


def test_rf_copy_marks_every_varactor(tmp_path):
    print("fine_compare test: the RF copy of the small extraction")
    path, count = fine_compare.rf_copy(CASES / "fine_parasitics" / "small.spice", tmp_path)
    assert count == 1
    lines = [line for line in path.read_text().splitlines() if "sg13_lv_nmos" in line]
    assert len(lines) == 1 and "rfmode=1" in lines[0]


@pytest.mark.parametrize("name, message", [
    ("fine_compare/no_varactor.spice", "no MOS device"),
    ("fine_compare/missing.spice", "missing netlist"),
])
def test_rf_copy_fails_without_varactors(tmp_path, name, message):
    with pytest.raises(fine_compare.CompareError, match=message):
        fine_compare.rf_copy(CASES / name, tmp_path)


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert fine_compare.main(["--written", str(CASES / "fine_compare" / "missing.spice"),
                              "--extracted", str(CASES / "fine_parasitics" / "cell_extracted.spice"),
                              "--build", str(tmp_path)]) == 1
    assert "fine_compare: FAIL" in capsys.readouterr().out


def test_one_point_of_a_small_cell_under_both_models(tmp_path):
    kit_or_fail()
    print("fine_compare test: the one-element cell, written and extracted by hand, at tt and 1.2 V")
    views = {"written": CASES / "fine_parasitics" / "cell_written.spice",
             "extracted": CASES / "fine_parasitics" / "cell_extracted.spice"}
    results = fine_compare.measure(views, tmp_path, points=(("tt", 1.2),))
    assert len(results) == 4
    for entry in results.values():
        assert entry["c_max"] > entry["c_min"] > 0
        assert entry["q_least"] > 0
    point = ("tt", 1.2)
    assert results[(point, "extracted", "quasi-static")]["c_min"] > results[(point, "written", "quasi-static")]["c_min"]
    lines = fine_compare.report(results)
    assert len(lines) == 4 and all(line.startswith("fine_compare: tt 1.2 V, ") for line in lines)
