# Current bench tests
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from helpers import kit_models

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "current"
INDUCTOR = ROOT / "benches" / "models" / "tank_inductor.spice"
MIRROR = ROOT / "benches" / "models" / "ibd_mirror.spice"


@pytest.fixture(scope="module")
def deck():
    """The bench as xschem netlists it, without the block that xschem expanded into it."""
    print("current bench: netlisting benches/current.sch")
    subprocess.run(["make", "-s", "build/benches/current.spice"], cwd=ROOT, check=True, timeout=600)
    text = (ROOT / "build" / "benches" / "current.spice").read_text()
    head, separator, _ = text.partition("\n* expanding   symbol:  quelt_vco.sym")
    assert separator, "the bench netlist holds no expanded quelt_vco"
    return head + "\n.end\n"


def simulate(deck, folder, standin="standin.spice", order="0 7", **values):
    """Run the bench on a stand-in VCO and return its figure, its cases and its output."""
    parameters = {"base": 4.5e-3, "step": 20e-6, "fading": 0.0, "amplitude": 0.3, "decay": 0.0, **values}
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / standin, folder / "standin.spice")
    title, rest = deck.split("\n", 1)
    assert "foreach code 0 7" in rest and "$ROOT/benches/models/tank_inductor.spice" in rest
    assert "$ROOT/benches/models/ibd_mirror.spice" in rest
    rest = rest.replace("foreach code 0 7", f"foreach code {order}")
    rest = rest.replace("$ROOT/benches/models/tank_inductor.spice", str(INDUCTOR))
    rest = rest.replace("$ROOT/benches/models/ibd_mirror.spice", str(MIRROR))

    # Take the kit's lv PMOS for the bench's IBD mirror
    values_line = " ".join(f"{name}={value}" for name, value in parameters.items())
    header = kit_models(folder) + f".param vdd=1.2 vcc=1.5 {values_line}\n.include standin.spice\n"
    (folder / "current.spice").write_text(f"{title}\n{header}{rest}")
    print(f"current bench: {standin}, codes {order}, {parameters}")
    result = subprocess.run(["ngspice", "-b", "current.spice"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    cases = {int(code): float(current) for code, current in
             re.findall(r"^current: code (\d): idd (\S+) mA", output, re.M)}
    return figures, cases, output


# Hand values of the stand-in: base + 100 uA at code 0, and 7 steps more at code 7
@pytest.mark.parametrize("step, order, expected", [
    (20e-6, "0 7", 4.74),
    (20e-6, "7 0", 4.74),
    (-20e-6, "0 7", 4.6),
    (-20e-6, "7 0", 4.6),
])
def test_larger_code_against_hand_value(deck, tmp_path, step, order, expected):
    figures, cases, output = simulate(deck, tmp_path, order=order, step=step)
    print(output[-2000:])
    assert figures == {"idd_ma": pytest.approx(expected, rel=1e-3)}
    assert cases == {0: pytest.approx(4.6, rel=1e-3), 7: pytest.approx(4.6 + 0.14 * step / 20e-6, rel=1e-3)}


def test_tap_is_reported(deck, tmp_path):
    _, _, output = simulate(deck, tmp_path)
    taps = [float(value) for value in re.findall(r"^current: code \d: idd \S+ mA, tap (\S+) V", output, re.M)]
    assert taps == [pytest.approx(0.5, abs=1e-3)] * 2


# A node amplitude of 0.15 V gives 0.6 Vpp across the tank
@pytest.mark.parametrize("amplitude, passes", [(0.1515, True), (0.1485, False)])
def test_swing_limit(deck, tmp_path, amplitude, passes):
    figures, _, output = simulate(deck, tmp_path, amplitude=amplitude)
    print(output[-1500:])
    assert ("idd_ma" in figures) is passes
    if not passes:
        assert "does not oscillate" in output


# The swing of the last five measured periods against the first five is about
# (1 - 16.6 k) / (1 - 14.1 k) with k the decay a ns, since the window starts at 14.05 ns
@pytest.mark.parametrize("ratio, passes", [(0.96, True), (0.94, False)])
def test_decay_limit(deck, tmp_path, ratio, passes):
    decay = (1 - ratio) / (16.6 - 14.1 * ratio)
    figures, _, output = simulate(deck, tmp_path, amplitude=0.6, decay=decay)
    print(output[-1500:])
    assert ("idd_ma" in figures) is passes
    if not passes:
        assert "decays" in output


def fading_for(drift, base=4.6e-3, tau=10.0):
    """The fading current that gives a drift between the bench's two windows of 30 periods."""
    def mean(start):
        return tau / 3 * (math.exp(-start / tau) - math.exp(-(start + 3) / tau))
    late, early = mean(14.05), mean(10.05)
    return drift * base / (early * (1 - drift) - late)


@pytest.mark.parametrize("drift, passes", [(0.0049, True), (0.0051, False)])
def test_drift_limit(deck, tmp_path, drift, passes):
    figures, _, output = simulate(deck, tmp_path, step=0.0, fading=fading_for(drift))
    print(output[-1500:])
    assert ("idd_ma" in figures) is passes
    if not passes:
        assert "still drifts" in output


def test_stopped_transient_prints_no_figure(deck, tmp_path):
    figures, _, output = simulate(deck, tmp_path, "standin_stops.spice")
    assert figures == {}
    assert re.search(r"^current: ERROR code 0 stopped at 17\.5\d* ns$", output, re.M)


def test_garbled_standin_prints_no_figure(deck, tmp_path):
    figures, _, output = simulate(deck, tmp_path, "standin_garbled.spice")
    assert figures == {}
    assert "current: ERROR" in output or "rror" in output
