# Driver input parasitics tests
import math

import pytest

from helpers import ROOT, kit_or_fail
import driver_parasitics

CASES = ROOT / "tests" / "cases" / "driver_parasitics"
OMEGA = 2 * math.pi * driver_parasitics.FREQUENCY


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def test_series_resistances_of_the_small_case():
    print("driver_parasitics test: wire resistance of each path against hand values")
    rows = {row["side"]: row for row in driver_parasitics.series_resistances(driver_parasitics.Netlist(CASES / "small.spice"))}
    assert rows["INP"]["input to coupling MIM"] == pytest.approx(0.5)
    assert rows["INP"]["base to coupling MIM"] == pytest.approx(0.001 + parallel(54, 137 + 1))
    assert rows["INP"]["base to divider MIM"] == pytest.approx(0.001 + parallel(137, 54 + 1))
    assert rows["INP"]["divider MIM to VSS"] == pytest.approx(parallel(4, 12))
    assert rows["INN"]["input to coupling MIM"] == pytest.approx(0.25)
    assert rows["INN"]["base to coupling MIM"] == pytest.approx(10.001)
    assert rows["INN"]["base to divider MIM"] == pytest.approx(12.001)
    assert rows["INN"]["divider MIM to VSS"] == pytest.approx(5.0)


def test_capacitor_groups_of_the_small_case():
    print("driver_parasitics test: each wire capacitor summed into exactly one group")
    sums = driver_parasitics.group_sums(driver_parasitics.Netlist(CASES / "small.spice"))
    assert sums == {
        "input to VSS": pytest.approx(1e-15),
        "input to its base": pytest.approx(0.5e-15),
        "base to VSS": pytest.approx(4e-15),
        "base to tail": pytest.approx(2e-15),
        "input or base to other nets": pytest.approx(0.25e-15),
        "within one net": pytest.approx(0.125e-15),
        "every other capacitor": pytest.approx(8e-15),
    }


def test_shorting_a_net_merges_its_pieces_onto_its_name():
    print("driver_parasitics test: the base wiring shorted, and a divider return tied")
    netlist = driver_parasitics.Netlist(CASES / "small.spice")
    text = netlist.text(shorted={"bp", "bn"}, ties=[("VSS__t1", "VSS")])
    assert "bp__" not in text and "bn__" not in text and "VSS__t1" not in text
    assert "X1 bp INP__t0 cap_cmim l=10.8u w=10.8u" in text
    assert "X2 bp VSS cap_cmim l=8.4u w=8.4u" in text
    assert "XQ1 OUTN bp tail VSS npn13g2 nx=10" in text
    assert "Cw7 " not in text and "Rw4 " not in text and "Rw10 " not in text
    assert "Rw12 VSS__t2 VSS__n1 2" in text and "Rfloat0 net_1 0 1e+15" in text
    assert text.startswith("* quelt_vco_drv") and text.rstrip().endswith(".ends quelt_vco_drv")


def test_dropping_a_group_leaves_the_rest():
    print("driver_parasitics test: the base-to-VSS group removed")
    netlist = driver_parasitics.Netlist(CASES / "small.spice")
    text = netlist.text(dropped=lambda a, b: driver_parasitics.group(a, b) == "base to VSS")
    assert "Cw4 " not in text
    assert all(f"Cw{number} " in text for number in (1, 2, 3, 5, 6, 7))


def test_every_variant_is_named_once():
    print("driver_parasitics test: the study's variants")
    names = [name for name, _ in driver_parasitics.variants(driver_parasitics.Netlist(CASES / "small.spice"))]
    assert len(names) == len(set(names)) == 7 + len(driver_parasitics.GROUPS) + 2
    assert names[0] == "extracted"


def test_effective_resistance_of_a_bridge():
    print("driver_parasitics test: a balanced bridge carries nothing across its middle")
    wires = [("a", "in", "x", 1.0), ("b", "in", "y", 2.0), ("c", "x", "out", 2.0), ("d", "y", "out", 4.0),
             ("e", "x", "y", 7.0)]
    assert driver_parasitics.effective_resistance(wires, "in", "out") == pytest.approx(parallel(3.0, 6.0))
    assert driver_parasitics.effective_resistance(wires, "out", "in") == pytest.approx(parallel(3.0, 6.0))
    assert driver_parasitics.effective_resistance(wires, "in", "in") == 0.0


def test_admittance_at_the_end_of_the_sweep_and_just_past_it():
    print("driver_parasitics test: a sweep that ends at 10 GHz, and one that ends at 9.99 GHz")
    edge = driver_parasitics.admittance(CASES / "edge_sweep.txt")
    assert edge["g"] == pytest.approx(2.2e-4)
    assert edge["c"] == pytest.approx(1.8e-3 / OMEGA)
    with pytest.raises(driver_parasitics.ParasiticsError, match="does not rise through 10 GHz"):
        driver_parasitics.admittance(CASES / "short_sweep.txt")


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "missing netlist"),
    ("garbled.spice", "unparsed value"),
    ("inductor.spice", "unparsed line"),
    ("other_cell.spice", "no subcircuit quelt_vco_drv"),
    ("no_divider.spice", "0 divider MIMs on bp"),
    ("unjoined.spice", "no wire joins VSS__t1 and VSS"),
])
def test_bad_netlists_fail(name, message):
    print(f"driver_parasitics test: {name} must fail")
    with pytest.raises(driver_parasitics.ParasiticsError, match=message):
        driver_parasitics.series_resistances(driver_parasitics.Netlist(CASES / name))


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "missing simulator output"),
    ("garbled.txt", "unparsed line"),
])
def test_bad_simulator_output_fails(name, message):
    print(f"driver_parasitics test: {name} must fail")
    with pytest.raises(driver_parasitics.ParasiticsError, match=message):
        driver_parasitics.admittance(CASES / name)


def test_command_fails_on_a_bad_netlist(tmp_path, capsys):
    print("driver_parasitics test: the command on a garbled extraction")
    code = driver_parasitics.main(["--extracted", str(CASES / "garbled.spice"), "--written", str(CASES / "rc.spice"),
                                   "--build", str(tmp_path)])
    assert code == 1
    assert "driver_parasitics: FAIL" in capsys.readouterr().out


def test_command_fails_without_the_written_netlist(tmp_path, capsys):
    print("driver_parasitics test: the command with no written netlist")
    code = driver_parasitics.main(["--extracted", str(CASES / "small.spice"), "--written", str(CASES / "missing.spice"),
                                   "--build", str(tmp_path)])
    assert code == 1
    assert "missing netlist" in capsys.readouterr().out


def test_deck_reads_a_series_rc_as_its_hand_value(tmp_path):
    kit_or_fail()
    print("driver_parasitics test: driver_ac.sp on a 2 kohm resistor beside 50 ohm and 100 fF in series")
    netlist = driver_parasitics.Netlist(CASES / "rc.spice")
    series = 1 / (50 + 1 / (1j * OMEGA * 100e-15))
    cases = {
        "as extracted": ({}, 1 / 2000 + series.real, series.imag / OMEGA + 5e-15),
        "wires shorted": ({"shorted": "all"}, 1 / 2000, 105e-15),
        "capacitors removed": ({"dropped": lambda a, b: True}, 1 / 2000 + series.real, series.imag / OMEGA),
    }
    for name, (changes, conductance, capacitance) in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.spice"
        path.write_text(netlist.text(**changes))
        result = driver_parasitics.measure(path, "tt", 1.2, tmp_path / name.replace(" ", "_"))
        print(f"driver_parasitics test: {name}: {result['c'] * 1e15:.3f} fF, {result['g'] * 1e3:.4f} mS")
        assert result["g"] == pytest.approx(conductance, rel=1e-3)
        assert result["c"] == pytest.approx(capacitance, rel=1e-3)
