# Guard ring check tests
import os
import subprocess

import pytest

from helpers import ROOT, layout_cases, run_layout_check

KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")

EXPECTED = {
    "closed": 0,
    "edge_inside": 0,
    "npn_closed": 0,
    "gap": 1,
    "ring_deleted": 1,
    "no_ring": 1,
    "two_first_open": 1,
    "two_second_open": 1,
    "edge_over": 1,
    "no_contacts": 1,
    "ring_in_nwell": 1,
    "npn_no_ring": 1,
}


def run_check(*paths):
    return run_layout_check("ring_check.py", *paths)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return layout_cases("ring_cases.py", tmp_path_factory.mktemp("ring_cases"))


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(cases, name):
    result = run_check(cases / f"{name}.gds")
    assert result.returncode == EXPECTED[name]
    if EXPECTED[name]:
        assert "no closed guard ring" in result.stdout
    else:
        assert "no closed guard ring" not in result.stdout


@pytest.mark.parametrize("name, x", [("two_first_open", "5.000"), ("two_second_open", "15.000")])
def test_open_ring_is_placed(cases, name, x):
    result = run_check(cases / f"{name}.gds")
    assert f"at ({x}, 5.000) um" in result.stdout
    assert "1 of 2 devices" in result.stdout


def test_failing_cell_after_passing_cell(cases):
    result = run_check(cases / "closed.gds", cases / "gap.gds")
    assert result.returncode == 1


def test_failing_cell_before_passing_cell(cases):
    result = run_check(cases / "gap.gds", cases / "closed.gds")
    assert result.returncode == 1


def test_truncated_gds(cases, tmp_path):
    whole = (cases / "closed.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    result = run_check(truncated)
    assert result.returncode == 2


def test_no_input():
    assert run_check().returncode == 2


def pcell_npn(folder, emitters):
    """One npn13G2 drawn by the kit's PCell, alone and inside a closed ring."""
    bare = folder / f"npn_{emitters}.gds"
    ringed = folder / f"npn_{emitters}_ringed.gds"
    subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "npn_pcell.py"), str(bare), str(emitters), "0.9",
                    f"npn_{emitters}"], check=True, timeout=120)
    subprocess.run([KLAYOUT_PYTHON, str(ROOT / "tests" / "cases" / "npn_ring_case.py"), str(bare), str(ringed)],
                   check=True, timeout=120)
    return bare, ringed


@pytest.fixture(scope="module")
def pcell_npn_5(tmp_path_factory):
    return pcell_npn(tmp_path_factory.mktemp("npn_pcell"), 5)


def test_pcell_npn_without_ring(pcell_npn_5):
    """The PCell's own p+ ring has no contacts or Metal1, so it is no guard ring."""
    bare, _ = pcell_npn_5
    result = run_check(bare)
    assert result.returncode == 1
    assert "no closed guard ring around npn emitter" in result.stdout
    assert "5 of 5 devices without a closed guard ring" in result.stdout


def test_pcell_npn_in_ring(pcell_npn_5):
    _, ringed = pcell_npn_5
    result = run_check(ringed)
    assert result.returncode == 0
    assert "PASS npn_5_ringed: 5 devices, each inside a closed guard ring" in result.stdout


@pytest.mark.parametrize("emitters", [1, 2, 10])
def test_pcell_npn_counts_each_emitter(tmp_path, emitters):
    _, ringed = pcell_npn(tmp_path, emitters)
    result = run_check(ringed)
    assert result.returncode == 0
    assert f": {emitters} devices, each inside" in result.stdout
