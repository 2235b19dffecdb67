# Fine array cell deck tests
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
sys.path.insert(0, str(ROOT / "sizing"))

import simulate  # noqa: E402
from helpers import kit_or_fail, written  # noqa: E402
import tank  # noqa: E402

ELEMENT = {"mim": 10, "width": 2, "length": 0.2, "fingers": 2, "devices": 4, "resistor": 20}


def write_cell(path, options):
    """The cell's subcircuit as the quelt package writes it, for the given sizes."""
    path.write_text(written("quelt_finecap", f"quelt::finecap::subcircuit {{{options}}}"))
    return path


def element_header():
    """The corner header with the element's sizes, which sizing/fine_cv.sp reads."""
    sizes = " ".join(f"fine_{name}={value}" for name, value in ELEMENT.items())
    return simulate.header("tt", 1.2, 0.544) + f".param {sizes}\n"


def at_ten(sweep):
    index = int(np.argmin(np.abs(sweep["frequency"] - 10e9)))
    assert abs(sweep["frequency"][index] - 10e9) < 1e6
    return tank.capacitance(10e9, sweep["b"][:, index]), sweep["g"][:, index]


def test_cell_deck_against_hand_values(tmp_path):
    kit_or_fail()
    print("finecap test: ideal cell of 30 fF across and 40 fF a side gives 50 fF and 10 uS differential")
    simulate.run("finecap_cv.sp", tmp_path / "run", simulate.header("tt", 1.2, 0.544),
                 {"finecap.inc": CASES / "ideal_finecap.spice"})
    sweep = simulate.fine_admittance(tmp_path / "run" / "fine.txt")
    assert len(sweep["tune"]) == 31
    assert sweep["tune"][0] == pytest.approx(0.15)
    assert sweep["tune"][-1] == pytest.approx(1.05)
    capacitance, conductance = at_ten(sweep)
    assert np.allclose(capacitance, 50e-15, rtol=1e-3)
    assert np.allclose(conductance, 1e-5, rtol=1e-3)


def test_cell_deck_agrees_with_the_element_deck(tmp_path):
    kit_or_fail()
    print("finecap test: the cell with every tap at 15 of 20 against four elements biased at 0.75 VDD")
    header = element_header()
    cell = write_cell(tmp_path / "cell.spice", "taps {15 15 15 15}")
    simulate.run("finecap_cv.sp", tmp_path / "cell", header, {"finecap.inc": cell})
    simulate.run("fine_cv.sp", tmp_path / "element", header, {"element.inc": ROOT / "sizing" / "fine_element.spice"})
    whole = simulate.fine_admittance(tmp_path / "cell" / "fine.txt")
    single = simulate.fine_admittance(tmp_path / "element" / "fine.txt")
    assert np.allclose(whole["tune"], single["tune"])
    whole_c, whole_g = at_ten(whole)
    single_c, single_g = at_ten(single)
    assert np.allclose(whole_c, 4 * single_c, rtol=5e-3)
    assert np.allclose(whole_g, 4 * single_g, rtol=2e-2)

    # The ladder's figures against the element's, which the sizing report prints
    whole_figures = tank.fine_figures(whole)
    single_figures = tank.fine_figures({**single, "b": 4 * single["b"], "g": 4 * single["g"]})
    assert whole_figures["step"] == pytest.approx(single_figures["step"], rel=5e-3)
    assert whole_figures["slope_ratio"] == pytest.approx(single_figures["slope_ratio"], rel=5e-2)


@pytest.mark.xfail(strict=True, reason="listed miss: at the sizes of layout/sizes.tcl the taps 18, 17, 15 and 14 "
                                       "leave a slope ratio of 44.3 at tt, 1.2 V, against 84.0 with every tap at 15 "
                                       "of 20; the tank budget retunes the taps")
def test_staggered_taps_flatten_the_slope(tmp_path):
    kit_or_fail()
    print("finecap test: the chosen taps keep both ends of the curve and cut the slope ratio at tt, 1.2 V")
    header = element_header()
    sizes = tank.read_sizes(ROOT / "layout" / "sizes.tcl")["quelt_finecap"]
    options = " ".join(f"{key} {{{value}}}" for key, value in sizes.items() if key != "taps")
    flat = " ".join(["15"] * int(sizes["elements"]))
    today = write_cell(tmp_path / "today.spice", f"{options} taps {{{flat}}}")
    chosen = write_cell(tmp_path / "chosen.spice", f"{options} taps {{{sizes['taps']}}}")
    figures = {}
    for name, cell in (("today", today), ("chosen", chosen)):
        simulate.run("finecap_cv.sp", tmp_path / name, header, {"finecap.inc": cell})
        sweep = simulate.fine_admittance(tmp_path / name / "fine.txt")
        figures[name] = (tank.fine_figures(sweep), at_ten(sweep)[0])
    (today_figures, today_c), (chosen_figures, chosen_c) = figures["today"], figures["chosen"]
    assert chosen_c[-1] <= today_c[-1] + 0.5e-15
    assert chosen_c[0] == pytest.approx(today_c[0], rel=0.03)
    assert chosen_figures["slope_ratio"] < 20 < today_figures["slope_ratio"]


def test_ladder_current_against_hand_value(tmp_path):
    kit_or_fail()
    print("finecap test: 20 units of 8 um rppd at 1.2 V against 1.2 V / (20 x 4.25 kohm)")
    cell = write_cell(tmp_path / "cell.spice", "")
    deck = tmp_path / "ladder.sp"
    deck.write_text("* Ladder current\n.include header.inc\n.include finecap.inc\n"
                    "vsupply vdd 0 1.2\nvtune tune 0 0.6\nvlp lp 0 0.544\nvln ln 0 0.544\n"
                    "xfine lp ln tune vdd 0 quelt_finecap\n"
                    ".control\nset num_threads=1\nop\n"
                    "echo \"ladder_ua = $&@vsupply[i]\"\n"
                    "echo \"sizing: done\"\n.endc\n.end\n")
    output = simulate.run(deck, tmp_path / "run", simulate.header("tt", 1.2, 0.544), {"finecap.inc": cell})
    print(output[-400:])
    lines = [line for line in output.splitlines() if line.startswith("ladder_ua")]
    assert lines, "no ladder current printed"
    current = -float(lines[0].split("=")[1])

    # Sheet 260 ohm on 8 um by 0.506 um, and 35 ohm um of head resistance at each end
    hand = 1.2 / (20 * (260 * 8 / 0.506 + 2 * 35 / 0.5))
    assert current == pytest.approx(hand, rel=0.02)
    assert current < 20e-6


def test_varactor_keeps_its_capacitance_under_the_rf_model(tmp_path):
    kit_or_fail()
    print("finecap test: one element pair at VTUNE 0.15 V, quasi-static against the RF model, at 10 GHz")
    element = (ROOT / "sizing" / "fine_element.spice").read_text()
    rf = tmp_path / "element_rf.spice"
    rf.write_text(element.replace("ng={fingers}", "ng={fingers} rfmode=1"))
    assert rf.read_text() != element
    values = {}
    for name, source in (("static", ROOT / "sizing" / "fine_element.spice"), ("rf", rf)):
        simulate.run("fine_cv.sp", tmp_path / name, element_header(), {"element.inc": source})
        capacitance, _ = at_ten(simulate.fine_admittance(tmp_path / name / "fine.txt"))
        values[name] = capacitance[0]
    print(f"finecap test: {values['static'] * 1e15:.1f} fF quasi-static, {values['rf'] * 1e15:.1f} fF RF")
    assert values["rf"] >= 0.8 * values["static"]
