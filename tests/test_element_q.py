# Element Q check tests
import math
from pathlib import Path

import pytest

from helpers import ROOT, kit_or_fail
import simulate
import element_q

CASES = ROOT / "tests" / "cases" / "element_q"
OMEGA = 2 * math.pi * element_q.FREQUENCY


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Figures of the element at each point and line scale, each run once."""
    kit_or_fail()
    build = tmp_path_factory.mktemp("element_q")
    cache = {}

    def figures(point, scale=1.0):
        key = (point, scale)
        if key not in cache:
            print(f"element_q test: point {point}, line resistance x {scale}")
            cache[key] = element_q.measure(point, build / f"scale_{scale}", line_scale=scale)
        return cache[key]

    return figures


def run_line(tmp_path, resistance, capacitance, sections=element_q.SECTIONS):
    """Q and capacitance of the bare channel line from ngspice."""
    line = tmp_path / "line.inc"
    line.write_text(element_q.line_subcircuit(sections))
    header = (f".param line_resistance={resistance} line_capacitance={capacitance} "
              f"signal_frequency={element_q.FREQUENCY}\n")
    output = simulate.run(CASES / "line_alone.sp", tmp_path / "run", header, {"line.inc": line})
    return simulate.read_figures(output, "line_q")[0]["line_q"], simulate.read_figures(output, "line_c_f")[0]["line_c_f"]


# Line alone against its closed form

def test_closed_form_tends_to_r_over_12():
    print("element_q test: exact line impedance at low frequency against R / 12 and C")
    impedance = element_q.line_impedance(1000.0, 1e-15, 2 * math.pi * 1e3)
    assert impedance.real == pytest.approx(1000.0 / 12, rel=1e-6)
    assert -1 / (2 * math.pi * 1e3 * impedance.imag) == pytest.approx(1e-15, rel=1e-6)


def test_line_alone_against_12_over_omega_r_c(tmp_path):
    kit_or_fail()
    print("element_q test: 3 kohm, 4 fF line at 10 GHz against Q = 12 / (omega R C)")
    resistance, capacitance = 3000.0, 4e-15
    q, c = run_line(tmp_path, resistance, capacitance)
    exact = element_q.quality(element_q.line_impedance(resistance, capacitance, OMEGA))
    assert exact == pytest.approx(12 / (OMEGA * resistance * capacitance), rel=0.005)
    assert q == pytest.approx(exact, rel=0.01)
    assert c == pytest.approx(capacitance, rel=0.01)


def test_line_alone_against_its_exact_form_where_12_over_omega_r_c_fails(tmp_path):
    kit_or_fail()
    print("element_q test: 30 kohm, 4 fF line at 10 GHz against R_h / (theta tanh theta)")
    resistance, capacitance = 30e3, 4e-15
    q, _ = run_line(tmp_path, resistance, capacitance)
    exact = element_q.quality(element_q.line_impedance(resistance, capacitance, OMEGA))
    assert q == pytest.approx(exact, rel=0.01)
    assert abs(q / (12 / (OMEGA * resistance * capacitance)) - 1) > 0.05


def test_line_of_few_sections_is_refused():
    with pytest.raises(ValueError, match="at least 10"):
        element_q.line_subcircuit(9)


# Gate resistance from the card

def test_gate_resistance_of_a_stand_in_card():
    print("element_q test: stand-in card, rshg 4, rint 1e-11, rgo 10, w=2u l=0.2u ng=2")
    values = element_q.gate_parameters((CASES / "card_good.lib").read_text(), (CASES / "mod_good.lib").read_text())
    assert values["ngcon"] == 2 and values["xgw"] == element_q.XGW_DEFAULT
    finger = 4.0 * (1e-6 / 6 + 1e-7) / (2 * 0.2e-6) + 1e-11 / (1e-6 * 0.2e-6) + 2 * 10.0
    assert element_q.gate_resistance(values, 2e-6, 0.2e-6, 2) == pytest.approx(finger / 2, rel=1e-9)


def test_gate_extension_is_read_from_the_instance_line():
    print("element_q test: stand-in instance line with xgw = 0.2 um")
    values = element_q.gate_parameters((CASES / "card_good.lib").read_text(), (CASES / "mod_xgw.lib").read_text())
    assert values["xgw"] == 2e-7
    finger = 4.0 * (1e-6 / 6 + 2e-7) / (2 * 0.2e-6) + 1e-11 / (1e-6 * 0.2e-6) + 2 * 10.0
    assert element_q.gate_resistance(values, 2e-6, 0.2e-6, 2) == pytest.approx(finger / 2, rel=1e-9)


@pytest.mark.parametrize("point", list(element_q.POINTS))
def test_gate_resistance_equals_the_model_own(measured, point):
    figures = measured(point)
    print(f"element_q test: gate resistance {figures['element_r_gate_ohm']:.4f} ohm against the model's lp_rg / ng")
    assert figures["element_r_gate_ohm"] == pytest.approx(figures["element_r_gate_model_ohm"], rel=1e-5)


@pytest.mark.parametrize("name", ["card_no_rshg.lib", "card_unknown_name.lib", "card_twice.lib", "card_garbled.lib",
                                  "card_two_models.lib"])
def test_garbled_card_is_an_error(name):
    with pytest.raises(element_q.CardError):
        element_q.gate_parameters((CASES / name).read_text(), (CASES / "mod_good.lib").read_text())


def test_two_contact_counts_are_an_error():
    with pytest.raises(element_q.CardError, match="ngcon"):
        element_q.gate_parameters((CASES / "card_good.lib").read_text(), (CASES / "mod_two_ngcon.lib").read_text())


def test_gate_extension_expression_is_an_error():
    with pytest.raises(element_q.CardError, match="xgw"):
        element_q.gate_parameters((CASES / "card_good.lib").read_text(),
                                  (CASES / "mod_xgw_expression.lib").read_text())


def test_missing_kit_file_is_an_error(tmp_path):
    with pytest.raises(element_q.CardError, match="missing kit file"):
        element_q.kit_gate_parameters(tmp_path)


# Element against the line

@pytest.mark.parametrize("point", list(element_q.POINTS))
def test_rf_q_within_tolerance_of_the_line(measured, point):
    figures = measured(point)
    print(f"element_q test: point {point}, Q_rf {figures['element_q_rf']:.3f}, "
          f"Q_line {figures['element_q_line']:.3f}, ratio {figures['element_q_ratio']:.3f}")
    assert element_q.ratio_within(figures["element_q_ratio"])
    assert figures["element_c_line_f"] == pytest.approx(figures["element_c_rf_f"], rel=0.01)


@pytest.mark.parametrize("point", list(element_q.POINTS))
def test_rf_loss_without_gate_resistance_within_tolerance_of_the_line(measured, point):
    figures = measured(point)
    print(f"element_q test: point {point}, intrinsic loss ratio {figures['element_intrinsic_ratio']:.3f}")
    assert element_q.ratio_within(figures["element_intrinsic_ratio"])


@pytest.mark.parametrize("point", list(element_q.POINTS))
def test_line_against_its_closed_form_at_the_point(measured, point):
    figures = measured(point)
    print(f"element_q test: point {point}, Q_line {figures['element_q_line']:.3f} against {figures['element_q_hand']:.3f}")
    assert figures["element_q_line"] == pytest.approx(figures["element_q_hand"], rel=0.01)


@pytest.mark.parametrize("point", list(element_q.POINTS))
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_doubled_or_halved_line_resistance_falls_outside(measured, point, scale):
    figures = measured(point, scale)
    print(f"element_q test: point {point}, line resistance x {scale}, ratio {figures['element_q_ratio']:.3f}")
    assert figures["element_q_line"] == pytest.approx(figures["element_q_hand"], rel=0.01)
    assert not element_q.ratio_within(figures["element_q_ratio"])
    assert not element_q.ratio_within(figures["element_intrinsic_ratio"])


@pytest.mark.parametrize("ratio, inside", [
    (1.34, True), (1.36, False), (1 / 1.34, True), (1 / 1.36, False),
    (1.0, True), (0.0, False), (-1.0, False), (math.nan, False), (math.inf, False),
])
def test_tolerance_edges(ratio, inside):
    assert element_q.ratio_within(ratio, 1.35) is inside


def test_a_point_outside_fails_the_study(monkeypatch, capsys):
    good = element_q.read_element_figures((CASES / "output_good.txt").read_text())

    def fake(point, build):
        figures = dict(good, element_q_ratio=2.0 if point == "strong" else 1.0)
        figures.update(element_r_gate_ohm=73.5625, element_q_hand=13.6,
                       element_intrinsic_ratio=0.5 if point == "step" else 1.0)
        return figures

    monkeypatch.setattr(element_q, "measure", fake)
    assert element_q.main(["--build", "unused"]) == 1
    assert "element_q: FAIL at step (element_intrinsic_ratio), strong (element_q_ratio)" in capsys.readouterr().out


# Missing and garbled output

def test_good_output_is_read():
    figures = element_q.read_element_figures((CASES / "output_good.txt").read_text())
    assert figures["element_q_rf"] == pytest.approx(13.773)
    assert set(figures) == set(element_q.FIGURES)


@pytest.mark.parametrize("change", [
    ("element_q_line = 13.5523\n", ""),
    ("element_q_rf = 13.773", "element_q_rf = 13.7.73"),
    ("element_q_rf = 13.773", "element_q_rf = nan"),
    ("element_q_rf = 13.773", "element_q_rf 13.773"),
    ("element_q_ratio = 1.01629", "element_q_ratio = 1.2"),
    ("element_q_line = 13.5523", "element_q_line = -13.5523"),
    ("element_q_rf = 13.773\n", "element_q_rf = 13.773\nelement_q_rf = 13.773\n"),
])
def test_garbled_output_is_an_error(change):
    text = (CASES / "output_good.txt").read_text()
    assert change[0] in text
    with pytest.raises(simulate.SimulationError):
        element_q.read_element_figures(text.replace(*change))


def test_missing_output_is_an_error():
    with pytest.raises(simulate.SimulationError):
        element_q.read_element_figures("")


def test_missing_line_include_is_an_error(tmp_path):
    with pytest.raises(simulate.SimulationError, match="missing input"):
        simulate.run("element_q.sp", tmp_path / "run", element_q.header("step", 73.5625),
                     {"line.inc": tmp_path / "absent.inc"})


def test_a_deck_without_models_is_an_error(tmp_path):
    kit_or_fail()
    line = tmp_path / "line.inc"
    line.write_text(element_q.line_subcircuit())
    header = "\n".join(row for row in element_q.header("step", 73.5625).splitlines() if ".lib" not in row)
    with pytest.raises(simulate.SimulationError):
        simulate.run("element_q.sp", tmp_path / "run", header + "\n", {"line.inc": line})


def test_unknown_point_is_an_error():
    with pytest.raises(simulate.SimulationError, match="unknown point"):
        element_q.header("nowhere", 73.5625)
