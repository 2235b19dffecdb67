# Capacitance breakdown tests
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "breakdown"
sys.path.insert(0, str(ROOT / "sizing"))

import simulate  # noqa: E402
import unit_breakdown  # noqa: E402
from helpers import kit_or_fail  # noqa: E402

POINT = ("tt", 1.2)


def reference(runner, name):
    """The unit deck's 10 um reference MIM from a run of the runner."""
    return simulate.unit_admittance(runner.folder(POINT, f"unit_{name}") / "unit.txt")["reference_f"]


def series(*values):
    return 1 / sum(1 / value for value in values)


# Hand cases

def test_classes_of_an_extracted_unit():
    print("breakdown test: one element of each class in the extracted form")
    netlist = unit_breakdown.read_netlist(CASES / "devices.spice")
    classes, bottoms = unit_breakdown.classify(netlist)
    assert classes == {"X0": "mim", "X1": "mim", "X2": "switch", "X3": "pulldown", "X4": "pullup",
                       "X5": "pullup", "X6": "device", "Rw0": "wire_resistance", "Cw0": "across",
                       "Cw1": "node_ground", "Cw2": "node_tank", "Cw3": "tank_across", "Cw4": "tank_ground",
                       "Cw5": "other_wiring"}
    assert bottoms == {"LP": ["sp"], "LN": ["sn__a_18_34t0"]}


def test_ideal_unit_against_hand_values(tmp_path):
    kit_or_fail()
    print("breakdown test: ideal unit, C_x = 2 + 4 / 2 = 4 fF, 2 fF across the tank")
    netlist = unit_breakdown.read_netlist(CASES / "ideal_unit.spice")
    runner = unit_breakdown.Runner(tmp_path)
    result = unit_breakdown.unit_breakdown(runner, POINT, netlist)
    parts = result["parts"]
    assert result["total"] == pytest.approx(4e-15, rel=0.005)
    assert parts["wiring, SP to SN"] == pytest.approx(2e-15, rel=0.005)
    assert parts["wiring, SP and SN to ground"] == pytest.approx(2e-15, rel=0.005)
    for name in ("switch", "pull-downs", "pull-up resistors and pass device"):
        assert abs(parts[name]) < 1e-18
    assert abs(result["rest"]) < 1e-18

    # The MIMs equal the deck's reference, so the unit is two of them in series with C_x, beside the tank wiring
    mim = reference(runner, "extracted")
    hand = series(mim, 4e-15, mim) + 2e-15
    extracted = result["views"]["extracted"]
    assert extracted["c_off"] == pytest.approx(hand, rel=0.005)
    assert extracted["c_on"] == pytest.approx(hand, rel=0.005)
    bare = result["views"]["extracted, no wiring capacitance"]
    assert bare["c_off"] < 1e-18 + 0.001 * hand


def test_ideal_bank_against_hand_values(tmp_path):
    kit_or_fail()
    print("breakdown test: ideal bank, 3 fF across, 1 fF to ground, two MIMs in series with 2 fF")
    netlist = unit_breakdown.read_netlist(CASES / "ideal_bank.spice")
    runner = unit_breakdown.Runner(tmp_path)
    unit = unit_breakdown.read_netlist(CASES / "ideal_unit.spice")
    views = unit_breakdown.unit_breakdown(runner, POINT, unit)["views"]
    result = unit_breakdown.bank_breakdown(runner, POINT, netlist, views)
    mim = reference(runner, "extracted")
    parts = {label: (low, high) for label, low, high in result["parts"]}
    hand = {"LP to LN wiring": 3e-15, "tank wiring to ground and to switch nodes": 1e-15,
            "switch-node wiring": series(mim, 2e-15, mim), "other wiring": 0.0, "devices": 0.0}
    for label, value in hand.items():
        for figure in parts[label]:
            assert figure == pytest.approx(value, rel=0.005, abs=1e-18)
    low, high = result["views"]["extracted"]["c_low"], result["views"]["extracted"]["c_high"]
    assert low == pytest.approx(sum(hand.values()), rel=0.005)
    assert high == pytest.approx(low, rel=1e-6)


# Missing and garbled input

def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(unit_breakdown.BreakdownError, match="missing netlist"):
        unit_breakdown.read_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "unparsed value"),
    ("unended.spice", "no complete subcircuit"),
    ("no_mim.spice", "needs a MIM from each tank node"),
])
def test_garbled_netlist_is_an_error(name, message):
    with pytest.raises(unit_breakdown.BreakdownError, match=message):
        unit_breakdown.classify(unit_breakdown.read_netlist(CASES / name))


def test_missing_input_fails_the_command(tmp_path, capsys):
    arguments = ["--unit", str(tmp_path / "absent.spice"), "--build", str(tmp_path / "run")]
    sys.argv = ["unit_breakdown.py", *arguments]
    assert unit_breakdown.run_main() == 1
    assert "breakdown: FAIL missing netlist" in capsys.readouterr().out


def test_missing_simulator_output_is_an_error(tmp_path):
    with pytest.raises(simulate.SimulationError, match="missing"):
        unit_breakdown.node_capacitance(tmp_path / "nodes.txt")
