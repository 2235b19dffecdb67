# Current hand check tests
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOG = ROOT / "tests" / "cases" / "current" / "run_log.txt"
FIGURES = ["--vsg", "0.552", "--gout", "0.974e-3", "--ladder", "14.2e-6", "--divider", "20e-6"]

# Hand value of the log's code 7: 44 x 100 uA + 0.974 mS x (1.2 - 0.552 - 0.469) V + 100 + 14.2 + 20 uA
HAND = 4.4 + 0.974 * (1.2 - 0.552 - 0.469) + 0.1 + 0.0142 + 0.02


def check(log, *extra):
    print(f"current_hand: checking {log}")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "current_hand.py"), str(log), *FIGURES, *extra],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def edited(tmp_path, *changes):
    text = LOG.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_log_against_hand_value():
    result = check(LOG)
    assert result.returncode == 0
    assert f"hand {HAND:.3f} mA" in result.stdout
    assert "code 7, tap 0.469 V" in result.stdout


def test_larger_code_sets_the_tap(tmp_path):
    path = edited(tmp_path, ("idd 4.6 mA", "idd 4.8 mA"), ("idd_ma = 4.7", "idd_ma = 4.8"))
    result = check(path)
    assert "code 0, tap 0.475 V" in result.stdout


def test_order_of_codes_does_not_matter(tmp_path):
    lines = LOG.read_text().splitlines()
    path = tmp_path / "run.log"
    path.write_text("\n".join([lines[0], lines[2], lines[1], lines[3]]) + "\n")
    result = check(path)
    assert result.returncode == 0
    assert "code 7, tap 0.469 V" in result.stdout


@pytest.mark.parametrize("share, passes", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_tolerance(tmp_path, share, passes):
    figure = f"{HAND * share:.6f}"
    path = edited(tmp_path, ("idd 4.6 mA", "idd 4.4 mA"), ("idd 4.7 mA", f"idd {figure} mA"),
                  ("idd_ma = 4.7", f"idd_ma = {figure}"))
    result = check(path)
    assert (result.returncode == 0) is passes


@pytest.mark.parametrize("changes, problem", [
    ((("idd_ma = 4.7\n", ""),), "prints idd_ma 0 times"),
    ((("idd_ma = 4.7", "idd_ma = 4,7"),), "idd_ma is not a number"),
    ((("tap 0.469 V", "tap 0.4x9 V"),), "code 7 tap is not a number"),
    ((("current: code 0: idd 4.6 mA, tap 0.475 V, swing 1.412 to 1.413 Vpp, drift 0.0002\n", ""),),
     "not 0 and 7"),
    ((("idd_ma = 4.7", "idd_ma = 4.6"),), "is not the larger code's current"),
])
def test_faulty_log_fails(tmp_path, changes, problem):
    result = check(edited(tmp_path, *changes))
    assert result.returncode == 1
    assert problem in result.stdout


def test_missing_log_fails(tmp_path):
    result = check(tmp_path / "none.log")
    assert result.returncode == 1
    assert "FAIL" in result.stdout
