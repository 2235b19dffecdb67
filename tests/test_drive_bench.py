# Drive bench tests
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from helpers import kit_models

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drive"
MIRROR = ROOT / "benches" / "models" / "ibd_mirror.spice"
FIGURES = ("vout_vpp", "icc_ma", "vce_peak_v", "vbc_fwd_v", "tail_min_v", "ibd_pin_v", "ibd_ua")


@pytest.fixture(scope="module")
def deck():
    """The bench as xschem netlists it, without the block that xschem expanded into it."""
    print("drive bench: netlisting benches/drive.sch")
    subprocess.run(["make", "-s", "build/benches/drive.spice"], cwd=ROOT, check=True, timeout=300)
    text = (ROOT / "build" / "benches" / "drive.spice").read_text()
    block = re.search(r"^\.subckt quelt_vco_drv .*?^\.ends\n", text, re.M | re.S)
    assert block, "the bench netlist holds no quelt_vco_drv subcircuit"
    return text.replace(block.group(0), "")


def simulate(deck, folder, standin, gain_p=0.5, gain_n=0.3, order="0.6 2.0"):
    """Run the bench on a stand-in driver at tt and return its figures and output."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / standin, folder / "standin.spice")
    title, rest = deck.split("\n", 1)
    assert "foreach amplitude 0.6 2.0" in rest and "$ROOT/benches/models/ibd_mirror.spice" in rest
    rest = rest.replace("foreach amplitude 0.6 2.0", f"foreach amplitude {order}")
    rest = rest.replace("$ROOT/benches/models/ibd_mirror.spice", str(MIRROR))

    # Take the kit's lv PMOS for the bench's IBD mirror
    header = kit_models(folder) + f".param vcc=1.5 gain_p={gain_p} gain_n={gain_n}\n.include standin.spice\n"
    (folder / "drive.spice").write_text(f"{title}\n{header}{rest}")
    print(f"drive bench: {standin}, gains {gain_p} and {gain_n}, amplitudes {order}")
    result = subprocess.run(["ngspice", "-b", "drive.spice"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)
               if name in FIGURES}
    return figures, output


# Hand values of the stand-in at 1.5 V: the swing is (gain_p + gain_n) A / 2 at A = 0.6 Vpp, the
# current 1.5 V / 300 ohm + 0.1 mA + 0.008 (A / 4)^2 / 2 at A = 2.0 Vpp, V_CE 1.0 + 0.5 A / 4 and
# V_BC -0.6 + 1.5 A / 4 at A = 2.0 Vpp for the device of the larger gain, the IBD level
# 1 kohm (0.1 mA - 0.0004 (A / 4)^2 / 2) at A = 0.6 Vpp and the IBD current the mirror's 0.1 mA
HAND = {"vout_vpp": 0.24, "icc_ma": 6.1, "vce_peak_v": 1.25, "vbc_fwd_v": 0.15, "tail_min_v": 0.2,
        "ibd_pin_v": 0.0955, "ibd_ua": 100.0}

# The mirror's output sits at 1.4 V and its reference at about 0.7 V, so its channel-length
# modulation puts its current a few percent off the reference
TOLERANCE = {"ibd_pin_v": 0.03, "ibd_ua": 0.03}


@pytest.mark.parametrize("gain_p, gain_n, order", [
    (0.5, 0.3, "0.6 2.0"),
    (0.3, 0.5, "0.6 2.0"),
    (0.5, 0.3, "2.0 0.6"),
    (0.3, 0.5, "2.0 0.6"),
])
def test_figures_against_hand_values(deck, tmp_path, gain_p, gain_n, order):
    figures, output = simulate(deck, tmp_path, "standin.spice", gain_p, gain_n, order)
    print(output[-2000:])
    assert set(figures) == set(FIGURES)
    for name, value in HAND.items():
        assert figures[name] == pytest.approx(value, rel=TOLERANCE.get(name, 0.005), abs=0.001), name


def test_each_amplitude_is_reported(deck, tmp_path):
    _, output = simulate(deck, tmp_path, "standin.spice")
    swings = {float(amplitude): float(swing) for amplitude, swing in
              re.findall(r"^drive: ([0-9.]+) Vpp in: swing (\S+) Vpp", output, re.M)}
    assert swings == {0.6: pytest.approx(0.24, rel=0.005), 2.0: pytest.approx(0.8, rel=0.005)}


@pytest.mark.parametrize("order", ["0.6 2.0", "2.0 0.6"])
def test_highest_pin_and_least_feed_are_kept(deck, tmp_path, order):
    figures, output = simulate(deck, tmp_path, "standin_pin.spice", order=order)
    print(output[-2000:])
    cases = {float(amplitude): (float(feed), float(level)) for amplitude, feed, level in
             re.findall(r"^drive: ([0-9.]+) Vpp in: .*, IBD (\S+) uA at (\S+) V$", output, re.M)}
    assert set(cases) == {0.6, 2.0}
    assert cases[2.0][1] > cases[0.6][1] + 0.3
    assert cases[2.0][0] < 0.9 * cases[0.6][0]
    assert figures["ibd_pin_v"] == pytest.approx(cases[2.0][1], rel=1e-4)
    assert figures["ibd_ua"] == pytest.approx(cases[2.0][0], rel=1e-4)


def test_missing_net_prints_no_figure(deck, tmp_path):
    figures, output = simulate(deck, tmp_path, "standin_no_tail.spice")
    assert figures == {}
    assert "drive: ERROR 0 of 2 amplitudes measured" in output


def test_garbled_standin_prints_no_figure(deck, tmp_path):
    figures, output = simulate(deck, tmp_path, "standin_garbled.spice")
    assert figures == {}
    assert "drive: ERROR" in output or "rror" in output
