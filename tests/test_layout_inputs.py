# Layout check input tests
import pytest

from helpers import run_layout_check

CHECKS = ["ring_check.py", "wide_space.py"]


@pytest.mark.parametrize("script", CHECKS)
def test_missing_gds(tmp_path, script):
    result = run_layout_check(script, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "ERROR" in result.stdout


@pytest.mark.parametrize("script", CHECKS)
def test_garbled_gds(tmp_path, script):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    result = run_layout_check(script, garbled)
    assert result.returncode == 2
    assert "ERROR" in result.stdout
