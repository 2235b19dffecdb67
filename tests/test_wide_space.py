# Wide-line space check tests
import json
import os
from pathlib import Path

import pytest

from helpers import layout_cases, run_layout_check

KIT_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" \
    / "rule_decks" / "sg13g2_tech_default.json"

EXPECTED = {
    "space_past": ("M2.e", 1),
    "space_at": (None, 0),
    "width_past": ("M2.e", 1),
    "width_at": (None, 0),
    "run_past": ("M2.e", 1),
    "run_at": (None, 0),
    "metal1_past": ("M1.e", 1),
    "metal1_at": (None, 0),
    "plate_past": ("M5.f", 1),
    "plate_at": (None, 0),
    "narrow_arm": (None, 0),
    "short_wide_run": (None, 0),
}


def run_check(*arguments, environment=None):
    return run_layout_check("wide_space.py", *arguments, environment=environment)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return layout_cases("wide_space_cases.py", tmp_path_factory.mktemp("wide_space_cases"))


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(cases, name):
    rule, status = EXPECTED[name]
    result = run_check(cases / f"{name}.gds")
    assert result.returncode == status
    if rule:
        assert f"{name}: {rule}: 1 spaces" in result.stdout
        assert f"FAIL {name}: 1 spaces" in result.stdout
    else:
        assert f"PASS {name}: 10 rules" in result.stdout


def test_hand_figures(cases):
    """The space, width and run of the M2.e case as drawn, and the marker at the middle of the gap."""
    result = run_check(cases / "space_past.gds")
    assert ("M2.e: 1 spaces under 0.24 um beside a line wider than 0.39 um over a run of more than 1 um, "
            "least 0.235 um, at (0.925, 2.067)") in result.stdout


@pytest.mark.parametrize("name", ["unequal_first", "unequal_second"])
def test_least_space_in_both_orders(cases, name):
    result = run_check(cases / f"{name}.gds")
    assert result.returncode == 1
    assert "M2.e: 2 spaces" in result.stdout
    assert "least 0.230 um" in result.stdout


def test_failing_cell_after_passing_cell(cases):
    result = run_check(cases / "space_at.gds", cases / "space_past.gds")
    assert result.returncode == 1
    assert "PASS space_at" in result.stdout


def test_failing_cell_before_passing_cell(cases):
    result = run_check(cases / "space_past.gds", cases / "space_at.gds")
    assert result.returncode == 1
    assert "PASS space_at" in result.stdout


def test_kit_table_is_read(cases):
    result = run_check("--rules", KIT_TABLE, cases / "space_past.gds")
    assert result.returncode == 1
    assert "M2.e: 1 spaces" in result.stdout


def test_no_gds():
    result = run_check()
    assert result.returncode == 2
    assert "ERROR no GDS" in result.stdout


def test_two_top_cells(cases):
    result = run_check(cases / "two_tops.gds")
    assert result.returncode == 2
    assert "2 top cells" in result.stdout


def test_missing_rule_table(cases, tmp_path):
    result = run_check("--rules", tmp_path / "absent.json", cases / "space_at.gds")
    assert result.returncode == 2
    assert "ERROR rule table" in result.stdout


def test_garbled_rule_table(cases, tmp_path):
    table = tmp_path / "garbled.json"
    table.write_text("{\"drc_rules\": {\"Mn_e\": ")
    result = run_check("--rules", table, cases / "space_at.gds")
    assert result.returncode == 2


@pytest.mark.parametrize("key, value", [("Mn_e_cr", None), ("Mn_e_w", "0.39"), ("M1_f", 0), ("Mn_f_cr", True)])
def test_bad_rule_value(cases, tmp_path, key, value):
    rules = json.loads(KIT_TABLE.read_text())
    if value is None:
        del rules["drc_rules"][key]
    else:
        rules["drc_rules"][key] = value
    table = tmp_path / "rules.json"
    table.write_text(json.dumps(rules))
    result = run_check("--rules", table, cases / "space_at.gds")
    assert result.returncode == 2
    assert key in result.stdout


def test_no_kit(cases):
    result = run_check(cases / "space_at.gds", environment=dict(os.environ, PDK_ROOT=""))
    assert result.returncode == 2
    assert "PDK_ROOT" in result.stdout
