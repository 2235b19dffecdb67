# Top mirror sizing tests
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mirror"
sys.path.insert(0, str(ROOT / "sizing"))

import mirror  # noqa: E402
import simulate  # noqa: E402
from helpers import kit_or_fail  # noqa: E402

SMALL = {"ratio": "2", "reference": "1", "finger": "6", "length": "0.3", "fingers": "2"}
COEFFICIENTS = {"delvto_mm": 0.0022, "factuo_mm": 0.0033, "dw_mm": 4e-9, "dl_mm": 2e-9}


# Simulated hand cases

def test_small_mirror_against_its_lone_unit_and_hand_ratio(tmp_path):
    kit_or_fail()
    print("mirror test: 1 to 2 mirror at tt, 1.2 V against the lone unit and the output conductance")
    figures = mirror.run_dc(tmp_path, "tt", 1.2, "schematic", CASES / "small_mirror.spice", SMALL)
    assert figures["ratio"] == pytest.approx(figures["unit_ratio"], rel=1e-4)
    assert figures["ratio"] == pytest.approx(mirror.hand_ratio(figures, 2), rel=0.005)
    assert figures["ratio"] == pytest.approx(2.0, rel=0.03)
    assert figures["iout_ma"] == pytest.approx(0.1 * figures["ratio"], rel=1e-4)
    assert figures["gout_ms"] == pytest.approx(figures["unit_gout_ms"], rel=0.02)
    assert figures["vsg_v"] == pytest.approx(figures["unit_vsg_v"], abs=1e-4)
    assert figures["ratio_low"] < figures["ratio"] < figures["ratio_high"]
    assert figures["ratio_low"] == pytest.approx(mirror.hand_top_ratio(figures, 1.2), rel=0.005)


def test_a_netlist_without_the_mirror_is_an_error(tmp_path):
    kit_or_fail()
    with pytest.raises(simulate.SimulationError):
        mirror.run_dc(tmp_path, "tt", 1.2, "schematic", CASES / "wrong_name.spice", SMALL)


def test_a_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(simulate.SimulationError, match="missing input"):
        mirror.run_dc(tmp_path, "tt", 1.2, "schematic", CASES / "absent.spice", SMALL)


def test_main_fails_on_a_missing_netlist(tmp_path):
    kit_or_fail()
    assert mirror.main(["--build", str(tmp_path), "--schematic", str(CASES / "absent.spice")]) == 2


# Output that can't be read

def test_dc_output_is_read():
    figures = mirror.read_dc((CASES / "dc_good.txt").read_text())
    assert figures["ratio"] == 45.5374
    assert figures["margin_top_v"] == 0.259689


@pytest.mark.parametrize("name", ["dc_garbled.txt", "dc_missing_line.txt", "dc_not_finite.txt",
                                  "dc_short_line.txt", "dc_twice.txt"])
def test_broken_dc_output_is_an_error(name):
    with pytest.raises(mirror.MirrorError):
        mirror.read_dc((CASES / name).read_text())


def test_mc_output_is_read():
    figures = mirror.read_mc((CASES / "mc_good.txt").read_text())
    assert (figures["samples"], figures["seed"], figures["ratio_sigma"]) == (100, 11, 0.398697)


@pytest.mark.parametrize("name", ["mc_garbled.txt", "mc_no_spread.txt", "dc_good.txt"])
def test_broken_mc_output_is_an_error(name):
    with pytest.raises(mirror.MirrorError):
        mirror.read_mc((CASES / name).read_text())


def test_empty_output_is_an_error():
    with pytest.raises(mirror.MirrorError):
        mirror.read_dc("")


# Kit data and sizes

def test_mismatch_coefficients_are_read():
    assert mirror.kit_mismatch(CASES / "mismatch.lib") == COEFFICIENTS


@pytest.mark.parametrize("name", ["mismatch_no_length.lib", "absent.lib"])
def test_broken_mismatch_file_is_an_error(name):
    with pytest.raises(mirror.MirrorError):
        mirror.kit_mismatch(CASES / name)


def test_unit_counts_follow_the_sizes():
    device = mirror.unit({"ratio": "46", "reference": "2", "finger": "6", "length": "0.3", "fingers": "2"})
    assert (device["width"], device["outputs"], device["references"]) == (12.0, 92, 2)
    with pytest.raises(mirror.MirrorError):
        mirror.unit({"ratio": "46", "finger": "6", "length": "0.3", "fingers": "2"})
    with pytest.raises(mirror.MirrorError):
        mirror.unit({"ratio": "4x", "reference": "2", "finger": "6", "length": "0.3", "fingers": "2"})


def test_header_names_the_mismatch_library():
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in mirror.header("slow", 1.08, SMALL, mismatch=True)
    assert ".lib cornerMOSlv.lib mos_ff\n" in mirror.header("fast", 1.2, SMALL)
    assert ".csparam outputs=2" in mirror.header("tt", 1.2, SMALL)
    with pytest.raises(mirror.MirrorError):
        mirror.header("nokit", 1.2, SMALL)


# Hand cases of the arithmetic

def test_pelgrom_against_hand_value():
    print("mirror test: 12 um x 0.3 um units, 2 to 92, gm/Id 10 /V")
    device = mirror.unit({"ratio": "46", "reference": "2", "finger": "6", "length": "0.3", "fingers": "2"})

    # Threshold 0.022 ** 2 / 3.6, mobility 0.0033 ** 2 / 3.6, width (4 nm / 12 um) ** 2, length (2 nm / 0.3 um) ** 2
    unit_variance = 1.34444e-4 + 3.025e-6 + 1.111e-7 + 4.4444e-5
    hand = math.sqrt(unit_variance * (1 / 2 + 1 / 92))
    assert mirror.pelgrom(COEFFICIENTS, device, 10.0) == pytest.approx(hand, rel=1e-3)
    assert mirror.pelgrom(COEFFICIENTS, device, 10.0) == pytest.approx(0.009643, rel=1e-3)


def test_hand_top_ratio_against_hand_value():
    # 1 mS over 0.1 mA, with V_OUT 0.05 V above VDD - 0.5 V at 1.2 V
    figures = {"ratio": 45.5, "gout_ms": 1.0}
    assert mirror.hand_top_ratio(figures, 1.2) == pytest.approx(45.5 - 0.5)
    assert mirror.hand_top_ratio(figures, 1.08) == pytest.approx(45.5 - 1.7)


def test_hand_ratio_against_hand_value():
    # 1 mS over 4.6 mA with the reference 0.05 V above the output's 0.5 V
    figures = {"iout_ma": 4.6, "gout_ms": 1.0, "vsg_v": 0.55}
    assert mirror.hand_ratio(figures, 46) == pytest.approx(46 * (1 - 0.05 / 4.6))


# Limits and worst points

def margins(*values):
    return {(corner, 1.08, "schematic"): {"margin_v": value} for corner, value in zip(("tt", "slow", "fast"), values)}


def test_saturation_margin_just_past_its_limit():
    print("mirror test: a margin of +1 mV passes, 0 and -1 mV fail")
    assert mirror.saturation_problems(margins(0.2, 0.001, 0.2)) == []
    assert len(mirror.saturation_problems(margins(0.2, 0.0, 0.2))) == 1
    assert "slow" in mirror.saturation_problems(margins(0.2, -0.001, 0.2))[0]


def test_least_margin_in_both_orders():
    assert mirror.least(margins(0.3, 0.2, 0.25), "margin_v") == ("slow", 1.08, "schematic")
    assert mirror.least(margins(0.2, 0.3, 0.25), "margin_v") == ("tt", 1.08, "schematic")
    with pytest.raises(mirror.MirrorError):
        mirror.least({}, "margin_v")


def test_agreement_flags_a_factor_of_two():
    figures = mirror.read_dc((CASES / "dc_good.txt").read_text())
    assert all(error <= limit for *_, error, limit in mirror.agreement(figures, 46, 1.2))
    doubled = {**figures, "gout_ms": 2 * figures["gout_ms"]}
    failed = [name for name, _, _, error, limit in mirror.agreement(doubled, 46, 1.2) if error > limit]
    assert "output conductance against the lone unit (mS)" in failed
    assert "ratio against the hand value" in failed
    swapped = {**figures, "overdrive_v": figures["margin_v"]}
    failed = [name for name, _, _, error, limit in mirror.agreement(swapped, 46, 1.2) if error > limit]
    assert failed == ["saturation voltage against V_SG - V_th (V)"]
