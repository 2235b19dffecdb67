# RF form and budget tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sizing"))

import forms  # noqa: E402
import simulate  # noqa: E402
from helpers import kit_or_fail  # noqa: E402
import tank  # noqa: E402


def mos_lines(text):
    return {line.split()[0]: line for line in forms.logical_lines(text) if forms.is_mos(line)}


# RF rewrite

def test_written_bank_rewrites_only_the_live_units():
    print("rf test: a written bank of two live units, a dummy and a mirror device")
    text = (CASES / "forms" / "bank_written.spice").read_text()
    rewritten, count = forms.rf_rewrite(text, "bank", {"B0", "B1"})
    assert count == 4
    circuits = forms.subcircuits(rewritten)
    bank = {line.split()[0]: line.split() for line in circuits["bank"]["body"]}
    assert bank["XU1"][-1] == bank["XU2"][-1] == "unit_rf1"
    assert bank["XD1"][-1] == "unit"
    assert "rfmode" not in " ".join(bank["XM1"])
    assert all("rfmode=1" in line for line in circuits["unit_rf1"]["body"] if forms.is_mos(line))
    assert all("rfmode" not in line for line in circuits["unit"]["body"])


def test_extracted_bank_rewrites_devices_gated_by_bit_lines():
    print("rf test: a flat bank, gates on pieces of B0 and on B1 are live, VSS and VDD gates are not")
    text = (CASES / "forms" / "bank_extracted.spice").read_text()
    rewritten, count = forms.rf_rewrite(text, "bank", {"B0", "B1"})
    assert count == 3
    lines = mos_lines(rewritten)
    assert all("rfmode=1" in lines[name] for name in ("X0", "X1", "X2"))
    assert "rfmode" not in lines["X3"] and "rfmode" not in lines["X4"]
    assert "R0 net_1 net_7 2.5" in rewritten and "C0 LP__label0xt0 VSS 1.5f" in rewritten


def test_whole_cell_rewrite_counts_every_mos_device():
    text = (CASES / "forms" / "bank_extracted.spice").read_text()
    rewritten, count = forms.rf_rewrite(text, "bank")
    assert count == 5
    assert all("rfmode=1" in line for line in mos_lines(rewritten).values())


@pytest.mark.parametrize("name, live", [("no_tank.spice", None), ("bank_extracted.spice", {"B7"})])
def test_a_netlist_with_no_live_device_fails(name, live):
    with pytest.raises(forms.FormError):
        forms.rf_rewrite((CASES / "forms" / name).read_text(), "bank", live)


@pytest.mark.parametrize("name", ["garbled.spice", "unended.spice"])
def test_garbled_netlists_fail(name):
    with pytest.raises(forms.FormError):
        forms.rf_rewrite((CASES / "forms" / name).read_text(), "bank")


def test_missing_cell_fails():
    with pytest.raises(forms.FormError):
        forms.rf_rewrite((CASES / "forms" / "bank_written.spice").read_text(), "nocell")


# One instance a finger

def test_split_keeps_width_and_junctions():
    print("rf test: a 4-finger device split into four, with the kit's junction estimate shared")
    line = "XSW SP EN SN VSS sg13_lv_nmos w=8u l=0.13u ng=4"
    text, count = forms.split_fingers(line + "\n")
    assert count == 4
    parts = [forms.split_words(entry)[3] for entry in text.splitlines()]
    assert sum(forms.length(part["w"]) for part in parts) == pytest.approx(8e-6)
    assert all(part["ng"] == "1" and part["pre_layout"] == "0" for part in parts)

    # Hand value of the kit's even-ng estimate: 2 um fingers, two end and one shared source
    source = 2 * (2 * 0.34 + 1 * 0.38)
    drain = 2 * 0.38 / 2 * 4
    assert sum(forms.length(part["as"]) for part in parts) == pytest.approx(source * 1e-12)
    assert sum(forms.length(part["ad"]) for part in parts) == pytest.approx(drain * 1e-12)


def test_split_refuses_a_netlist_in_the_extracted_form():
    with pytest.raises(forms.FormError):
        forms.split_fingers((CASES / "forms" / "bank_extracted.spice").read_text())
    with pytest.raises(forms.FormError):
        forms.split_fingers((CASES / "forms" / "no_tank.spice").read_text())


# Choice of method

POINTS = (("tt", 1.2), ("slow", 1.08))


def differences(written, finger):
    return {"written": dict(zip(POINTS, written)), "one instance a finger": dict(zip(POINTS, finger))}


def test_method_just_past_the_agreement():
    print("rf test: 4.9 fF agrees, 5.1 fF does not")
    assert tank.choose_method(differences([20e-15, 20e-15], [4.9e-15, -4.9e-15]))[0] == "direct"
    assert tank.choose_method(differences([20e-15, 20e-15], [4.9e-15, -5.1e-15]))[0] == "correction"


def test_method_in_both_orders():
    method, reason = tank.choose_method(differences([1e-15, 2e-15], [30e-15, 40e-15]))
    assert method == "correction" and "only the written form" in reason
    method, reason = tank.choose_method(differences([30e-15, 40e-15], [1e-15, 2e-15]))
    assert method == "direct"
    method, reason = tank.choose_method(differences([30e-15, 40e-15], [30e-15, 40e-15]))
    assert method == "correction" and "no form" in reason


def test_method_needs_every_point():
    with pytest.raises(tank.BudgetError):
        tank.choose_method({"written": {}, "one instance a finger": {("tt", 1.2): 0.0}})
    with pytest.raises(tank.BudgetError):
        tank.form_agreement({}, POINTS)


def sweep(capacitance, conductance, frequency=np.linspace(2e9, 20e9, 10)):
    return {"frequency": frequency, "g": frequency * 0 + conductance, "b": 2 * math.pi * frequency * capacitance}


def view(scale):
    frequency = np.linspace(2e9, 20e9, 10)
    fine = {"tune": np.array([0.15, 0.6]), "frequency": frequency,
            "g": np.array([frequency * 0 + 1e-5, frequency * 0 + 2e-5]) * scale,
            "b": np.array([2 * math.pi * frequency * 60e-15, 2 * math.pi * frequency * 30e-15]) * scale}
    return {"unit": {"on": sweep(20e-15 * scale, 1e-4), "off": sweep(5e-15 * scale, 1e-5), "reference_f": 1e-13},
            "bank": {code: sweep((30 + code * 10) * 1e-15 * scale, 1e-4) for code in range(8)},
            "pair": {**sweep(200e-15 * scale, -1e-2), "gm": 0.02, "gds": 0.001, "vgs": 0.57, "supply": 4.8e-3},
            "fine": fine, "driver": sweep(50e-15, 4e-4), "tail": {"tap": np.array([0.3, 0.9])}}


def test_correction_adds_the_written_difference():
    print("rf test: extracted 1.2 times, written 1.0 and RF 1.1 times a view give 1.3 times after the correction")
    corrected = tank.corrected_view(view(1.2), view(1.0), view(1.1))
    assert tank.at_frequency(corrected["pair"])[0] == pytest.approx(260e-15)
    assert tank.at_frequency(corrected["unit"]["off"])[0] == pytest.approx(6.5e-15)
    assert tank.at_frequency(corrected["bank"][7])[0] == pytest.approx(130e-15)
    assert corrected["fine"]["b"][0][0] / view(1.0)["fine"]["b"][0][0] == pytest.approx(1.3)
    assert corrected["pair"]["gm"] == 0.02
    assert tank.at_frequency(corrected["driver"])[0] == pytest.approx(50e-15)


def test_correction_refuses_unequal_grids():
    other = view(1.0)
    other["unit"]["on"] = sweep(20e-15, 1e-4, np.linspace(2e9, 20e9, 11))
    with pytest.raises(tank.BudgetError):
        tank.corrected_view(view(1.2), other, view(1.1))


# Tail, core current and bank m

def test_tail_inside_the_sweep_only():
    sweep_values = {"tap": np.array([0.3, 0.6, 0.9]), "tail": np.array([5.0e-3, 4.8e-3, 4.6e-3])}
    assert tank.tail_at(sweep_values, 0.45) == pytest.approx(4.9e-3)
    with pytest.raises(tank.BudgetError):
        tank.tail_at(sweep_values, 0.95)


def test_core_current_just_past_its_limit():
    print("rf test: 4.899 mA meets, 4.901 mA misses the 4.9 mA core current")
    assert tank.current_case(4.899e-3)["status"] == "met"
    assert tank.current_case(4.901e-3)["status"] == "unmet"
    total = tank.core_current({"supply": 4.8e-3}, 14e-6)
    assert total == pytest.approx(4.8e-3 + 14e-6 + tank.DIVIDER_CURRENT)


def test_fine_span_just_past_its_ceiling():
    from test_sizing import results, status
    assert status(tank.cases({("tt", 1.2): results(ratio=2.49)}), "fine span")["status"] == "met"
    assert status(tank.cases({("tt", 1.2): results(ratio=2.51)}), "fine span")["status"] == "unmet"
    assert all(entry["case"] != "fine span" for entry in tank.cases({("tt", 1.2): results(ratio=2.51)}, "rf"))


@pytest.mark.parametrize("order", [0, 1])
def test_needed_m_against_hand_values(order):
    print("rf test: two points, the bank must fit 60 fF at the top and reach 180 fF at the bottom")
    entries = [(("tt", 1.2), {"room": 80e-15, "need": 150e-15, "low": 40e-15, "high": 120e-15}),
               (("fast", 1.2), {"room": 60e-15, "need": 180e-15, "low": 40e-15, "high": 120e-15})]
    entries = dict(entries if order == 0 else entries[::-1])
    needed, reached = tank.needed_m(entries)
    assert needed == pytest.approx(180 / 60)
    assert reached == pytest.approx(3.0)

    # A point whose bank is 10 % larger needs proportionally more room
    entries[("fast", 1.2)] = {"room": 60e-15, "need": 180e-15, "low": 44e-15, "high": 132e-15}
    needed, _ = tank.needed_m(entries)
    assert needed == pytest.approx((180 / 1.1) / (60 / 1.1))
    with pytest.raises(tank.BudgetError):
        tank.needed_m({("slow", 1.08): entries[("fast", 1.2)]})


def test_kvco_against_hand_value():
    print("rf test: a lossless fine array of 1 fF per 30 mV gives the hand slope of f against VTUNE")
    frequency = np.linspace(2e9, 20e9, 91)
    tune = np.round(np.arange(0.15, 1.0501, 0.03), 3)
    values = 60e-15 - (tune - 0.15) / 0.03 * 1e-15
    fine = {"tune": tune, "frequency": frequency, "g": np.zeros((len(tune), len(frequency))),
            "b": np.outer(values, 2 * math.pi * frequency)}
    zero = {"frequency": frequency, "g": frequency * 0, "b": frequency * 0}
    unit = {"on": {**zero, "b": 2 * math.pi * frequency * 30e-15}, "off": {**zero, "b": 2 * math.pi * frequency * 10e-15}}
    pair = {**zero, "b": 2 * math.pi * frequency * 300e-15, "g": frequency * 0 - 0.01, "gm": 0.02}
    model = tank.Tank(unit, fine, pair, 1.0, driver={**zero, "b": 2 * math.pi * frequency * 50e-15})
    result = tank.evaluate(model, 4.6e-3)
    middle = model.middle
    total = 300e-15 + 7 * 10e-15 + 50e-15 + tank.WIRING_CAPACITANCE + values[middle]
    hand = -1 / (4 * math.pi * math.sqrt(tank.INDUCTANCE) * total ** 1.5) * (-1e-15 / 0.03)
    assert result["kvco_hz_v"][0] == pytest.approx(hand, rel=0.02)


# Driver and mirror outputs

def test_missing_or_garbled_block_outputs_fail(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.two_port(tmp_path / "driver.txt", "driver")
    garbled = tmp_path / "tail.txt"
    garbled.write_text(" v-sweep tail_a supply_a\n 0.3 5e-3\n")
    with pytest.raises(simulate.SimulationError):
        simulate.tail_sweep(garbled)
    falling = tmp_path / "falling.txt"
    falling.write_text(" v-sweep tail_a supply_a\n 0.3 5e-3 5.1e-3\n 0.2 5e-3 5.1e-3\n")
    with pytest.raises(simulate.SimulationError):
        simulate.tail_sweep(falling)


def test_a_drifting_oscillation_fails():
    simulate.check_settled("run", 0.0049)
    for drift in (0.0051, float("nan")):
        with pytest.raises(simulate.SimulationError):
            simulate.check_settled("run", drift)


def test_oscillation_deck_against_hand_values(tmp_path):
    kit_or_fail()
    print("rf test: an ideal 4.6 mA tail into a small pair and a 300 fF, 2 kohm rest of the tank")
    rest = tmp_path / "tank.inc"
    rest.write_text(".param rest_c=300f rest_r=2k\n")
    pair = tmp_path / "pair.spice"
    pair.write_text(".subckt quelt_ccpair LP LN VSS\n"
                    "XA LP LN VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20\n"
                    "XB LN LP VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20\n.ends quelt_ccpair\n")
    output = simulate.run("tank_osc.sp", tmp_path / "run", simulate.header("tt", 1.2, 0.55, 20),
                          {"inductor.inc": ROOT / "benches" / "models" / "tank_inductor.spice",
                           "mirror.inc": CASES / "sizing" / "ideal_mirror.spice", "pair.inc": pair, "tank.inc": rest})
    figures = simulate.read_figures(output, "oscillation_tap_v")[0]

    # The ideal tail and the reference are all of the supply current
    assert figures["oscillation_supply_a"] == pytest.approx(4.7e-3, rel=0.005)

    # Current-limited swing of the inductor's R_p in parallel with 2 kohm, within 10 %
    frequency = figures["oscillation_frequency_hz"]
    assert 9e9 < frequency < 12e9
    resistance = 1 / (1 / 2000 + float(np.real(tank.inductor_admittance(frequency))))
    hand = 4 / math.pi * 4.6e-3 * resistance
    assert figures["oscillation_swing_vpp"] == pytest.approx(hand, rel=0.1)
    assert 0.2 < figures["oscillation_tap_v"] < 0.55
