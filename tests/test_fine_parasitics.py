# Fine array parasitics tests
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fine_parasitics"
sys.path.insert(0, str(ROOT / "sizing"))

import fine_parasitics  # noqa: E402


def by_gate(results):
    return {(entry["side"], entry["tap"]): entry for entry in results}


def test_sums_capacitors_by_net_across_sub_nodes():
    print("fine_parasitics test: three gates with hand-summed capacitors")
    results, tanks = fine_parasitics.measure(CASES / "small.spice")
    gates = by_gate(results)
    assert sorted(gates) == [("LN", "t19"), ("LP", "t19"), ("LP", "t9")]
    first = gates[("LP", "t19")]
    assert first["parts"]["VSS"] == pytest.approx(3e-15)
    assert first["parts"]["VTUNE"] == pytest.approx(0.5e-15)
    assert first["parts"]["gate, other side"] == pytest.approx(0.25e-15)
    assert first["parts"]["gate, same side"] == pytest.approx(0.125e-15)
    assert first["parts"]["own tank node"] == pytest.approx(0.75e-15)
    assert first["parts"]["ladder"] == pytest.approx(0.0625e-15)
    assert first["parts"]["floating"] == pytest.approx(0.03e-15)
    assert first["ground"] == pytest.approx((3 + 0.5 + 0.0625 + 0.03) * 1e-15)
    assert gates[("LP", "t9")]["ground"] == pytest.approx(4e-15)
    assert gates[("LN", "t19")]["ground"] == 0.0
    assert gates[("LN", "t19")]["parts"]["gate, other side"] == pytest.approx(0.25e-15)
    assert tanks["LP"]["VSS"] == pytest.approx(1.5e-15)
    assert tanks["LP"]["gate, LP"] == pytest.approx(0.75e-15)
    assert tanks["LN"] == {}


@pytest.mark.parametrize("order", [(1.0, 2.5), (2.5, 1.0)])
def test_summary_takes_least_and_greatest_in_either_order(order):
    print(f"fine_parasitics test: least and greatest of {order}")
    results = [{"ground": value * 1e-15} for value in order]
    assert fine_parasitics.summary(results) == (pytest.approx(1.0e-15), pytest.approx(2.5e-15))


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "unparsed value"),
    ("inductor.spice", "unparsed line"),
    ("no_mim.spice", "no MIM"),
    ("mim_on_vdd.spice", "not on LP or LN"),
    ("missing.spice", "missing netlist"),
])
def test_bad_netlists_fail(name, message, capsys):
    print(f"fine_parasitics test: {name} must fail")
    with pytest.raises(fine_parasitics.ParasiticsError, match=message):
        fine_parasitics.measure(CASES / name)
    assert fine_parasitics.main([str(CASES / name)]) == 1
    assert "fine_parasitics: FAIL" in capsys.readouterr().out


def test_command_prints_every_gate_and_the_range(capsys):
    print("fine_parasitics test: the command's report of the small case")
    assert fine_parasitics.main([str(CASES / "small.spice")]) == 0
    output = capsys.readouterr().out
    assert output.count("fine_parasitics: gate on") == 3
    assert "fine_parasitics: 3 gate nodes, 0.00 to 4.00 fF to AC ground" in output


def test_ties_above_the_wire_limit_do_not_join():
    print("fine_parasitics test: a 1 Mohm wire joins, a 1.01 Mohm tie does not")
    results, _ = fine_parasitics.measure(CASES / "tie_limit.spice")
    assert len(results) == 1
    assert results[0]["parts"] == {"VSS": pytest.approx(1e-15)}
