# Tank inductor model tests
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = [(8.4e9, 9.85, 260), (8.7e9, 9.90, 271), (9.2e9, 9.97, 288), (10.0e9, 10.0, 314), (10.8e9, 9.97, 338)]


def hand(frequency):
    """Q and parallel resistance of (1.57 ohm + j w 0.5 nH) across 628 ohm."""
    omega = 2 * math.pi * frequency
    series = complex(1.57, omega * 0.5e-9)
    impedance = 1 / (1 / series + 1 / 628)
    return impedance.imag / impedance.real, abs(impedance) ** 2 / impedance.real


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inductor")
    deck = (ROOT / "tests" / "cases" / "tank_inductor_q.sp").read_text()
    deck = deck.replace("../../benches", str(ROOT / "benches"))
    (folder / "deck.sp").write_text(deck)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    rows = {}
    for line in (folder / "tank_inductor_q.txt").read_text().splitlines():
        frequency, q, _, rp = map(float, line.split())
        rows[round(frequency / 1e8)] = (q, rp)
    assert len(rows) == 41, "the sweep wrote a wrong number of points"
    return rows


def test_simulation_matches_hand_values(sweep):
    for key, (q, rp) in sweep.items():
        q_hand, rp_hand = hand(key * 1e8)
        assert q == pytest.approx(q_hand, rel=1e-3)
        assert rp == pytest.approx(rp_hand, rel=1e-3)


@pytest.mark.parametrize("frequency, q_table, rp_table", TABLE)
def test_table_of_the_plan(sweep, frequency, q_table, rp_table):
    q, rp = sweep[round(frequency / 1e8)]
    assert q == pytest.approx(q_table, abs=0.02)
    assert rp == pytest.approx(rp_table, rel=0.01)


def test_q_within_two_percent_from_8_4_to_10_8_ghz(sweep):
    band = [q for key, (q, _) in sweep.items() if 84 <= key <= 108]
    assert min(band) >= 9.8 and max(band) <= 10.2


@pytest.mark.xfail(strict=True, reason="listed miss: the model gives Q = 9.74 at 8 GHz and 9.83 at 12 GHz, "
                   "so 'within 2 % from 8 to 12 GHz' holds only from about 8.3 GHz")
def test_q_within_two_percent_from_8_to_12_ghz(sweep):
    assert min(q for q, _ in sweep.values()) >= 9.8
