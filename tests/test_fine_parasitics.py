# Fine array parasitics tests
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fine_parasitics"
sys.path.insert(0, str(ROOT / "sizing"))

from helpers import kit_or_fail  # noqa: E402
import fine_parasitics  # noqa: E402

KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")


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


# Groups and copies of the extraction

def capacitor_names(text):
    return {line.split()[0] for line in text.splitlines() if line.startswith("C")}


def test_groups_total_by_hand():
    print("fine_parasitics test: the small case's capacitors summed by group")
    totals = fine_parasitics.group_totals(CASES / "small.spice")
    assert totals["gate to AC ground"] == pytest.approx((2 + 1 + 0.5 + 0.0625 + 4 + 0.03) * 1e-15)
    assert totals["gate to gate, same side"] == pytest.approx(0.125e-15)
    assert totals["gate to gate, other side"] == pytest.approx(0.25e-15)
    assert totals["gate to tank"] == pytest.approx(0.75e-15)
    assert totals["tank to AC ground"] == pytest.approx(1.5e-15)
    assert totals["LP to LN"] == 0.0
    assert totals["other"] == 0.0


@pytest.mark.parametrize("group, gone", [
    ("gate to gate, other side", {"Cw4"}),
    ("gate to gate, same side", {"Cw5"}),
    ("tank to AC ground", {"Cw9"}),
    ("gate to AC ground", {"Cw1", "Cw2", "Cw3", "Cw7", "Cw8", "Cw10"}),
])
def test_a_copy_drops_only_its_group(group, gone):
    print(f"fine_parasitics test: the copy without {group}")
    whole = capacitor_names((CASES / "small.spice").read_text())
    assert capacitor_names(fine_parasitics.variant(CASES / "small.spice", drop={group})) == whole - gone


def test_shorting_keeps_the_ties_of_floating_nets():
    print("fine_parasitics test: wire resistors shorted, the 1e15 ohm tie kept")
    lines = {line.split()[0]: line.split() for line in
             fine_parasitics.variant(CASES / "small.spice", short=True).splitlines() if line.startswith("R")}
    assert [lines[name][3] for name in ("Rw1", "Rw2", "Rw3", "Rw4")] == ["0.001"] * 4
    assert lines["Rfloat0"][3] == "1e15"
    assert capacitor_names(fine_parasitics.variant(CASES / "small.spice", short=True)) == \
        capacitor_names((CASES / "small.spice").read_text())


def test_unknown_groups_are_refused():
    with pytest.raises(fine_parasitics.ParasiticsError, match="unknown capacitor group 'gate to ring'"):
        fine_parasitics.variant(CASES / "small.spice", drop={"gate to ring"})


@pytest.mark.parametrize("extracted, copy", [(60e-15, 50e-15), (50e-15, 60e-15)])
def test_shares_are_the_extraction_less_each_copy_with_either_sign(extracted, copy):
    print(f"fine_parasitics test: shares of {extracted} against {copy}")
    point = ("tt", 1.2)
    figures = {"c_max": 2 * extracted, "c_min": extracted, "range": extracted}
    other = {"c_max": 2 * copy, "c_min": copy, "range": copy}
    results = {(point, name): other for name in (*fine_parasitics.VARIANTS, "written")}
    results[(point, "extracted")] = figures
    rows = fine_parasitics.shares(results, points=(point,))
    assert len(rows) == len(fine_parasitics.VARIANTS) + 1
    assert rows[-1]["part"] == "extraction less written"
    for row in rows:
        assert row["c_min"] == pytest.approx(extracted - copy)
        assert row["c_max"] == pytest.approx(2 * (extracted - copy))


def test_split_needs_both_netlists(tmp_path):
    with pytest.raises(fine_parasitics.ParasiticsError, match="missing netlist"):
        fine_parasitics.split(CASES / "missing.spice", CASES / "small.spice", tmp_path)


def test_copies_agree_with_the_extraction_where_they_drop_nothing(tmp_path):
    kit_or_fail()
    print("fine_parasitics test: the written small sizes, extracted by hand, against its copies")
    results = fine_parasitics.split(CASES / "cell_written.spice", CASES / "cell_extracted.spice", tmp_path,
                                    points=(("tt", 1.2),))
    point = ("tt", 1.2)
    whole = results[(point, "extracted")]
    assert results[(point, "LP to LN")]["c_min"] == pytest.approx(whole["c_min"], rel=1e-9)
    assert results[(point, "all wiring")]["c_min"] == pytest.approx(results[(point, "written")]["c_min"], rel=1e-3)
    assert results[(point, "gate to AC ground")]["c_min"] < whole["c_min"]
    assert whole["c_max"] > whole["c_min"] > 0


# Capacitance by piece

def test_pieces_sum_by_hand():
    print("fine_parasitics test: the split case's pieces, per gate node and per tank node")
    sums = fine_parasitics.piece_sums((CASES / "pieces.spice").read_text())
    assert sums["gates"] == 3
    plate = sums["gate"]["plate"]
    assert plate["VSS"] == pytest.approx(4e-15 / 3)
    assert plate["gate, same side"] == pytest.approx(4e-15 / 3)
    assert plate["own tank node"] == pytest.approx(1.5e-15 / 3)
    assert plate["other tank node"] == pytest.approx(0.0625e-15 / 3)
    assert sums["gate"]["gate_poly"] == {"VTUNE": pytest.approx(0.5e-15 / 3),
                                         "gate, other side": pytest.approx(0.25e-15 / 3)}
    assert sums["gate"]["band_metal1"] == {"ladder": pytest.approx(0.125e-15 / 3)}
    assert "metal5_wire" not in sums["gate"], "capacitance within one gate net must be dropped"
    assert sums["tank"]["top_plate"] == {"VSS": pytest.approx(2e-15), "own gates": pytest.approx(0.75e-15),
                                         "other gates": pytest.approx(0.03125e-15),
                                         "other tank node": pytest.approx(0.015e-15)}
    assert sums["tank"]["topmetal1_strap"] == {"VSS": pytest.approx(0.25e-15),
                                               "other tank node": pytest.approx(0.015e-15)}


@pytest.mark.parametrize("name, message", [
    ("pieces_garbled.spice", "unparsed capacitor"),
    ("pieces_empty.spice", "no capacitor"),
    ("pieces_no_gate.spice", "no gate piece"),
])
def test_bad_piece_netlists_fail(name, message):
    with pytest.raises(fine_parasitics.ParasiticsError, match=message):
        fine_parasitics.piece_sums((CASES / name).read_text())


def tiny(path, labels, *options):
    assert KLAYOUT_PYTHON, "PYTHON_EXE must name KLayout's Python"
    path.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([KLAYOUT_PYTHON, str(CASES / "tiny_layout.py"), str(path), labels, *options],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return path


def split_tool(*arguments):
    assert KLAYOUT_PYTHON, "PYTHON_EXE must name KLayout's Python"
    result = subprocess.run([KLAYOUT_PYTHON, str(ROOT / "sizing" / "fine_split.py"), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def test_split_tool_cuts_the_joins_and_names_every_piece(tmp_path):
    print("fine_split test: the tiny layout's pieces")
    result = split_tool(tiny(tmp_path / "tiny.gds", "LP,LN"), tmp_path / "out.gds")
    assert result.returncode == 0
    assert "10 cuts removed" in result.stdout
    for gate in ("gp1", "gn1"):
        for kind in ("plate", "metal5_wire", "band_metal1", "band_metal4", "gate_poly"):
            assert f"{gate}_{kind} 1" in result.stdout
    for tank in ("LP", "LN"):
        assert f"{tank}_top_plate 1" in result.stdout


@pytest.mark.parametrize("labels, options, message", [
    ("LP,", (), "no TopMetal piece under each of the labels"),
    ("LP,LN", ("child",), "is not one flat cell"),
    ("LP,LN", ("nomim",), "has no MIM"),
])
def test_split_tool_refuses_layouts_it_cannot_split(tmp_path, labels, options, message):
    result = split_tool(tiny(tmp_path / "tiny.gds", labels, *options), tmp_path / "out.gds")
    assert result.returncode == 1
    assert message in result.stdout


def test_split_tool_needs_two_paths():
    assert split_tool().returncode == 2


def test_mirrored_sides_split_alike(tmp_path):
    kit_or_fail()
    print("fine_parasitics test: Magic split of the tiny layout, whose LN side mirrors its LP side")
    sums = fine_parasitics.pieces(tiny(tmp_path / "tiny.gds", "LP,LN"), tmp_path)
    assert sums["gates"] == 2
    for kind in ("plate", "metal5_wire", "band_metal1", "gate_poly"):
        assert sums["gate"][kind]["VSS"] > 0
    assert sums["gate"]["plate"]["own tank node"] > 0
    assert sums["tank"]["top_plate"]["VSS"] > 0


def test_pieces_fail_where_the_split_fails(tmp_path):
    kit_or_fail()
    with pytest.raises(fine_parasitics.ParasiticsError, match="fine_split.py failed"):
        fine_parasitics.pieces(tiny(tmp_path / "tiny.gds", "LP,"), tmp_path)
    with pytest.raises(fine_parasitics.ParasiticsError, match="missing layout"):
        fine_parasitics.pieces(tmp_path / "none.gds", tmp_path)


def test_command_needs_a_build_folder_for_the_split(capsys):
    assert fine_parasitics.main([str(CASES / "small.spice"), "--written", str(CASES / "small.spice")]) == 1
    assert "need --build" in capsys.readouterr().out
