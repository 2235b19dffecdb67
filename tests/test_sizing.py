# Sizing code tests
import math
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

# Simulated hand cases

def test_equation_2_on_a_series_rc(tmp_path):
    kit_or_fail()
    print("sizing test: series 5 ohm and 50 fF against A = 1 / (4 pi^2 R C)")
    simulate.run(CASES / "series_rc.sp", tmp_path / "run", "* no corner\n", {})
    table = simulate.read_table(tmp_path / "run" / "series_rc.txt", ["g", "b"])[0]
    value, residual = tank.fit_parallel_resistance(table["frequency"], table["g"], table["b"])
    hand = 1 / (4 * math.pi ** 2 * 5 * 50e-15)
    assert value == pytest.approx(hand, rel=0.01)
    assert residual < 0.01


def test_m_and_q_of_an_ideal_unit(tmp_path):
    kit_or_fail()
    print("sizing test: ideal unit, 40 fF on and 8 fF off, so m = 5")
    simulate.run("unit_ac.sp", tmp_path / "run", simulate.header("tt", 1.2, 0.6),
                 {"unit.inc": CASES / "ideal_unit.spice"})
    unit = simulate.unit_admittance(tmp_path / "run" / "unit.txt")
    figures = tank.unit_figures(unit)
    assert figures["c_on"] == pytest.approx(40e-15, rel=0.01)
    assert figures["c_off"] == pytest.approx(8e-15, rel=0.01)
    assert figures["m"] == pytest.approx(5.0, rel=0.01)

    # Two 1 ohm resistors in series with 40 fF
    q_hand = 1 / (2 * math.pi * 10e9 * 40e-15 * 2.0008)
    assert figures["q_on"] == pytest.approx(q_hand, rel=0.02)
    assert figures["merit"] == pytest.approx(q_hand * 4, rel=0.03)


def test_pair_admittance_agrees_with_its_operating_point(tmp_path):
    kit_or_fail()
    print("sizing test: pair conductance from .ac against (gds - gm) / 2 from .op")
    inductor = ROOT / "benches" / "models" / "tank_inductor.spice"
    simulate.run("pair_op.sp", tmp_path / "run", simulate.header("tt", 1.2, 0.6),
                 {"inductor.inc": inductor, "mirror.inc": CASES / "ideal_mirror.spice"})
    for row in simulate.pair_sweep(tmp_path / "run" / "pair.txt"):
        assert row["g"][0] == pytest.approx((row["gds"] - row["gm"]) / 2, rel=0.02)

        # The ideal mirror's 4.6 mA and the 100 uA reference reach the supply
        assert row["supply"] == pytest.approx(4.7e-3, rel=1e-3)


# Missing and garbled output

def test_a_failing_deck_is_an_error(tmp_path):
    kit_or_fail()
    with pytest.raises(simulate.SimulationError):
        simulate.run(CASES / "broken.sp", tmp_path / "run", "* no corner\n", {})


def test_missing_output_is_an_error(tmp_path):
    with pytest.raises(simulate.SimulationError, match="missing"):
        simulate.unit_admittance(tmp_path / "unit.txt")


@pytest.mark.parametrize("name", ["unit_garbled.txt", "unit_short_row.txt", "unit_one_state.txt", "unit_wrong_columns.txt"])
def test_garbled_output_is_an_error(name):
    with pytest.raises(simulate.SimulationError):
        simulate.unit_admittance(CASES / name)


def test_missing_input_is_an_error(tmp_path):
    with pytest.raises(simulate.SimulationError, match="missing input"):
        simulate.run("unit_ac.sp", tmp_path / "run", "* no corner\n", {"unit.inc": tmp_path / "absent.spice"})


def test_unknown_corner_is_an_error():
    with pytest.raises(simulate.SimulationError):
        simulate.header("nokit", 1.2, 0.6)


def test_figure_lines_must_parse():
    assert simulate.read_figures("pair_vgs = 0.56\n", "pair_vgs") == [{"pair_vgs": 0.56}]
    with pytest.raises(simulate.SimulationError):
        simulate.read_figures("pair_vgs = nan0.5x\n", "pair_vgs")
    with pytest.raises(simulate.SimulationError):
        simulate.read_figures("nothing here\n", "pair_vgs")


def test_fit_refuses_negative_conductance():
    with pytest.raises(tank.BudgetError):
        tank.fit_parallel_resistance([2e9, 3e9, 4e9], [1e-5, -1e-5, 1e-5], [1e-3, 1e-3, 1e-3])


# Limits of the cases

def results(**values):
    """A result at one point with every figure comfortably met, then the given ones."""
    base = {"top_hz": 11.5e9, "bottom_hz": 8.5e9, "ratio": 2.0, "loop_gain": 3.0, "swing_vpp": 1.0}
    return {**base, **values}


def status(summary, name):
    return next(entry for entry in summary if entry["case"] == name)


def test_overlap_ratio_just_past_its_limits():
    print("sizing test: overlap ratio 1.24 fails, 1.26 passes the limit, 1.4 is the target")
    assert tank.overlap_status(1.24).startswith("fails")
    assert not tank.overlap_status(1.26).startswith("fails")
    assert tank.overlap_status(1.39).startswith("unmet")
    assert tank.overlap_status(1.41) == "met"
    summary = tank.cases({("slow", 1.08): results(ratio=1.24)})
    assert status(summary, "overlap")["status"].startswith("fails")
    summary = tank.cases({("slow", 1.08): results(ratio=1.26)})
    assert not status(summary, "overlap")["status"].startswith("fails")


@pytest.mark.parametrize("name, key, limit, sense", [
    ("top of band", "top_hz", 10.8e9 * 1.015, "min"),
    ("bottom of band", "bottom_hz", 9.2e9 * 0.985, "max"),
    ("start-up loop gain", "loop_gain", 2.0, "min"),
    ("start-up swing", "swing_vpp", 0.75, "min"),
])
def test_cases_just_past_their_limits(name, key, limit, sense):
    inside = limit * (1.0001 if sense == "min" else 0.9999)
    outside = limit * (0.9999 if sense == "min" else 1.0001)
    assert status(tank.cases({("tt", 1.2): results(**{key: inside})}), name)["status"] == "met"
    assert status(tank.cases({("tt", 1.2): results(**{key: outside})}), name)["status"] == "unmet"


@pytest.mark.parametrize("name, key, good, bad", [
    ("top of band", "top_hz", 11.5e9, 10.9e9),
    ("bottom of band", "bottom_hz", 8.5e9, 9.1e9),
    ("overlap", "ratio", 2.0, 1.3),
    ("start-up loop gain", "loop_gain", 3.0, 1.9),
    ("start-up swing", "swing_vpp", 1.0, 0.7),
])
def test_worst_point_in_both_orders(name, key, good, bad):
    first = {("tt", 1.2): results(**{key: good}), ("slow", 1.08): results(**{key: bad})}
    second = {("tt", 1.2): results(**{key: bad}), ("slow", 1.08): results(**{key: good})}
    assert status(tank.cases(first), name)["point"] == ("slow", 1.08)
    assert status(tank.cases(second), name)["point"] == ("tt", 1.2)
    assert status(tank.cases(first), name)["value"] == bad


def test_binding_case_is_the_least_margin():
    summary = tank.cases({("tt", 1.2): results(loop_gain=2.02, top_hz=11.5e9)})
    assert [entry["case"] for entry in summary if entry["binds"]] == ["start-up loop gain"]
    summary = tank.cases({("tt", 1.2): results(loop_gain=2.5, top_hz=10.97e9)})
    assert [entry["case"] for entry in summary if entry["binds"]] == ["top of band"]


def test_worst_in_both_orders():
    assert tank.worst({"a": 1.0, "b": 2.0}, "min") == "a"
    assert tank.worst({"a": 2.0, "b": 1.0}, "min") == "b"
    assert tank.worst({"a": 1.0, "b": 2.0}, "max") == "b"
    assert tank.worst({"a": 2.0, "b": 1.0}, "max") == "a"
    with pytest.raises(tank.BudgetError):
        tank.worst({}, "min")


# Hand cases of the tank arithmetic

DRIVER = 50e-15

def ideal_tank(capacitance, conductance=0.0, gm=0.02):
    """A tank of the inductor model with one ideal part, in the form Tank expects."""
    frequency = np.linspace(2e9, 20e9, 91)
    on = {"frequency": frequency, "g": frequency * 0, "b": 2 * math.pi * frequency * 30e-15}
    off = {"frequency": frequency, "g": frequency * 0, "b": 2 * math.pi * frequency * 10e-15}
    part = {"frequency": frequency, "g": frequency * 0 + conductance, "b": 2 * math.pi * frequency * capacitance}
    fine = {"tune": np.array([0.15, 0.6, 1.05]), "frequency": frequency,
            "g": np.zeros((3, len(frequency))), "b": np.outer([3e-15, 2e-15, 1e-15], 2 * math.pi * frequency)}
    pair = {**part, "g": part["g"] - gm / 2, "gm": gm, "gds": 0.0}
    driver = {"frequency": frequency, "g": frequency * 0, "b": 2 * math.pi * frequency * DRIVER}
    return tank.Tank({"on": on, "off": off}, fine, pair, 1.0, driver=driver)


def test_resonance_against_hand_value():
    tank_model = ideal_tank(300e-15)
    frequency = tank_model.resonance(0, tank_model.low)
    capacitance = 300e-15 + 7 * 10e-15 + 1e-15 + DRIVER + tank.WIRING_CAPACITANCE
    inductance = tank.INDUCTANCE
    hand = math.sqrt(1 / (inductance * capacitance) - (tank.SERIES_RESISTANCE / inductance) ** 2) / (2 * math.pi)
    assert frequency == pytest.approx(hand, rel=1e-4)


def test_loop_gain_and_swing_against_hand_values():
    tank_model = ideal_tank(300e-15, conductance=1 / 1000, gm=0.02)
    result = tank.evaluate(tank_model, 4.6e-3)
    frequency = result["startup_hz"]
    inductor = np.real(tank.inductor_admittance(frequency))
    resistance = 1 / (inductor + 1 / 1000)
    assert result["tank_ohm"] == pytest.approx(resistance, rel=1e-6)
    assert result["loop_gain"] == pytest.approx(0.02 * resistance / 2, rel=1e-6)
    assert result["swing_vpp"] == pytest.approx(2 * 2 / math.pi * 4.6e-3 * resistance, rel=1e-6)


def test_overlap_percent_against_hand_value():
    # Centres 10.0 and 9.5 GHz, each band 0.6 GHz wide: 0.1 GHz overlap of a 0.5 GHz step
    low = [9.7e9, 9.2e9]
    high = [10.3e9, 9.8e9]
    assert tank.overlap_percent(low, high) == pytest.approx(20.0)
    assert tank.overlap_percent([9.7e9, 9.8e9], [10.3e9, 10.4e9]) < 0


def test_slope_ratio_against_hand_value():
    tune = np.linspace(0, 1, 11)
    values = np.where(tune <= 0.5, 2 * tune, 1 + (tune - 0.5) * 6)
    assert tank.slope_ratio(tune, values) == pytest.approx(3.0)
    with pytest.raises(tank.BudgetError):
        tank.slope_ratio([0, 1], [1, 2])


# Pending list and sizes

@pytest.mark.parametrize("model", ["quasi-static", "rf"])
def test_unmet_case_must_be_pending(model):
    row = tank.PENDING_ROWS[model]
    unmet = [{"case": "overlap"}]
    assert tank.pending_verdict(unmet, CASES / "pending_listed", row)[0] == 0
    assert tank.pending_verdict(unmet, CASES / "pending_empty", row)[0] == 1
    assert tank.pending_verdict([], CASES / "pending_listed", row)[0] == 1
    assert tank.pending_verdict([], CASES / "pending_empty", row)[0] == 0
    assert tank.pending_verdict([], CASES / "absent", row)[0] == 1


def test_pending_rows_narrowed_to_a_case():
    print("sizing test: a row narrowed to one case covers that case only, and goes once the case is met")
    row = tank.PENDING_ROWS["quasi-static"]
    listed = CASES / "pending_narrowed"
    assert tank.case_key("start-up loop gain") == "startup_loop_gain"
    assert tank.pending_verdict([{"case": "start-up loop gain"}], listed, row)[0] == 0
    assert tank.pending_verdict([{"case": "start-up loop gain"}, {"case": "overlap"}], listed, row)[0] == 1
    assert tank.pending_verdict([], listed, row)[0] == 1
    assert tank.pending_verdict([{"case": "top of band"}], listed, tank.PENDING_ROWS["rf"])[0] == 0
    assert tank.pending_verdict([{"case": "bottom of band"}], listed, tank.PENDING_ROWS["rf"])[0] == 1


def test_sizes_are_read_from_the_size_file():
    sizes = tank.read_sizes(ROOT / "layout" / "sizes.tcl")
    assert float(sizes["quelt_ccpair"]["width"]) > 0
    assert int(sizes["quelt_finecap"]["elements"]) >= 1


@pytest.mark.parametrize("name", ["sizes_missing.tcl", "sizes_garbled.tcl", "absent.tcl"])
def test_broken_size_files_are_errors(name):
    with pytest.raises(tank.BudgetError):
        tank.read_sizes(CASES / name)


def test_unit_model_scales_like_the_unit():
    frequency = np.linspace(2e9, 20e9, 91)
    on = 1 / (2 / (2j * np.pi * frequency * 80e-15) + 3.0)
    off = 1 / (2 / (2j * np.pi * frequency * 80e-15) + 1 / (2j * np.pi * frequency * 20e-15 + 1e-5))
    unit = {"on": {"frequency": frequency, "g": on.real, "b": on.imag},
            "off": {"frequency": frequency, "g": off.real, "b": off.imag}}
    model = tank.unit_model(unit, frequency)
    assert np.allclose(model[0], 80e-15, rtol=1e-6)
    same_on, same_off = tank.scaled_unit(model, frequency, 1.0, 1.0)
    assert np.allclose(same_on, on) and np.allclose(same_off, off)
    double_on, double_off = tank.scaled_unit(model, frequency, 2.0, 2.0)
    assert np.allclose(double_on, 2 * on) and np.allclose(double_off, 2 * off)

    # A larger MIM alone raises m towards 1 + C_mim / (2 X)
    wide_on, wide_off = tank.scaled_unit(model, frequency, 2.0, 1.0)
    assert wide_on.imag[45] / wide_off.imag[45] > on.imag[45] / off.imag[45]


def test_binding_case_at_one_point_in_both_orders():
    first = tank.cases({("fast", 1.08): results(top_hz=10.97e9, loop_gain=2.5)})
    second = tank.cases({("fast", 1.08): results(top_hz=11.5e9, loop_gain=2.01)})
    assert [entry["case"] for entry in first if entry["binds"]] == ["top of band"]
    assert [entry["case"] for entry in second if entry["binds"]] == ["start-up loop gain"]


# Bank

def test_bank_against_the_repeated_unit(tmp_path):
    kit_or_fail()
    print("sizing test: written bank at every code against seven written units")
    unit = tmp_path / "unit.spice"
    unit.write_text(written("quelt_capunit", "quelt::capunit::subcircuit [dict get $quelt::sizes quelt_capunit]"))
    bank = tmp_path / "bank.spice"
    bank.write_text(written("quelt_capbank3", "quelt::capbank::subcircuit [dict get $quelt::sizes quelt_capunit] 3"))
    text = simulate.header("tt", 1.2, 0.55)
    simulate.run("unit_ac.sp", tmp_path / "unit", text, {"unit.inc": unit})
    simulate.run("bank_ac.sp", tmp_path / "bank", text, {"bank.inc": bank})
    single = tank.unit_figures(simulate.unit_admittance(tmp_path / "unit" / "unit.txt"))
    figures = tank.bank_figures(simulate.bank_admittance(tmp_path / "bank" / "bank.txt"))
    assert figures["c_low"] == pytest.approx(7 * single["c_off"], rel=0.01)
    assert figures["c_high"] == pytest.approx(7 * single["c_on"], rel=0.01)
    assert figures["step"] == pytest.approx(single["c_on"] - single["c_off"], rel=0.01)
    assert figures["step_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["q_high"] == pytest.approx(single["q_on"], rel=0.02)


def test_bank_figures_against_hand_values():
    bank = simulate.bank_admittance(CASES / "bank_good.txt")
    figures = tank.bank_figures(bank)
    assert figures["c_low"] == pytest.approx(50e-15, rel=1e-6)
    assert figures["c_high"] == pytest.approx(400e-15, rel=1e-6)
    assert figures["m"] == pytest.approx(8.0, rel=1e-6)
    assert figures["step"] == pytest.approx(50e-15, rel=1e-6)
    assert figures["q_low"] == pytest.approx(2 * math.pi * 10e9 * 50e-15 / 1e-4, rel=1e-6)


def bank_with_steps(steps):
    frequency = np.array([2e9, 20e9])
    values = np.cumsum([40e-15, *steps])
    return {code: {"frequency": frequency, "g": np.full(2, 1e-4), "b": 2 * math.pi * frequency * value}
            for code, value in enumerate(values)}


@pytest.mark.parametrize("steps", [[30e-15, 10e-15, 10e-15], [10e-15, 10e-15, 30e-15]])
def test_largest_bank_step_in_both_orders(steps):
    figures = tank.bank_figures(bank_with_steps(steps))
    assert figures["step"] == pytest.approx(50e-15 / 3)
    assert figures["step_ratio"] == pytest.approx(30 / (50 / 3))


def test_bank_that_does_not_step_up_is_an_error():
    bank = bank_with_steps([10e-15, -60e-15])
    with pytest.raises(tank.BudgetError):
        tank.bank_figures(bank)
    with pytest.raises(tank.BudgetError):
        tank.tank_bank(bank, 10e9, 5)


@pytest.mark.parametrize("name", ["bank_missing_code.txt", "bank_out_of_order.txt", "bank_garbled.txt", "absent.txt"])
def test_garbled_bank_output_is_an_error(name):
    with pytest.raises(simulate.SimulationError):
        simulate.bank_admittance(CASES / name)


def test_tank_takes_the_drawn_bank_over_the_repeated_unit():
    print("sizing test: a drawn bank with 12 fF of wiring moves code 0 down by the hand value")
    repeated = ideal_tank(300e-15)
    frequency = repeated.unit["on"]["frequency"]
    bank = {code: {"frequency": frequency, "g": frequency * 0,
                   "b": 2 * math.pi * frequency * (12e-15 + code * 30e-15 + (7 - code) * 10e-15)} for code in range(8)}
    drawn = tank.Tank(repeated.unit, repeated.fine, repeated.pair, 1.0, bank=bank, driver=repeated.driver)
    for code in (0, 7):
        wiring = np.imag(drawn.bank_admittance(10e9, code) - repeated.bank_admittance(10e9, code))
        assert wiring == pytest.approx(2 * math.pi * 10e9 * 12e-15, rel=1e-6)
    capacitance = 300e-15 + 12e-15 + 7 * 10e-15 + 1e-15 + DRIVER + tank.WIRING_CAPACITANCE
    hand = math.sqrt(1 / (tank.INDUCTANCE * capacitance) - (tank.SERIES_RESISTANCE / tank.INDUCTANCE) ** 2) / (2 * math.pi)
    assert drawn.resonance(0, drawn.low) == pytest.approx(hand, rel=1e-4)

    # The LSB step is the bank's mean step, so wiring at every code leaves it alone
    assert tank.evaluate(drawn, 4.6e-3)["unit_step_f"] == pytest.approx(20e-15, rel=1e-3)
