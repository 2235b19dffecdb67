# VB hold study tests
import pytest

from helpers import simulate
import vb_hold

STEADY = "vb_steady_v = {vb} ripple_v = {ripple} sp_peak_v = {sp} sn_peak_v = 1.1 across_peak_v = {across}"
STEP = "vb_step_v = 0.9 least_v = 0.66 end_v = 0.75"


def output(vb=0.9, ripple=0.002, sp=1.2, across=0.8):
    return "\n".join(["vb_hold: VB of the written core", STEADY.format(vb=vb, ripple=ripple, sp=sp, across=across), STEP])


def test_figures_read_both_runs():
    entry = vb_hold.figures(output())
    assert entry["vb_steady_v"] == pytest.approx(0.9)
    assert entry["least_v"] == pytest.approx(0.66)


@pytest.mark.parametrize("text", ["vb_hold: nothing", STEP, STEADY.format(vb=0.9, ripple=0.0, sp=1.0, across=1.0)])
def test_a_run_without_both_lines_fails(text):
    with pytest.raises(simulate.SimulationError, match="no 'vb_"):
        vb_hold.figures(text)


def test_a_garbled_figure_fails():
    with pytest.raises(simulate.SimulationError, match="unparsed value"):
        vb_hold.figures(output(vb="nan-ish"))


@pytest.mark.parametrize("changes, count", [
    ({}, 0),
    ({"vb": 0.9099}, 0),
    ({"vb": 0.9101}, 1),
    ({"vb": 0.8899}, 1),
    ({"ripple": 0.0099}, 0),
    ({"ripple": 0.0101}, 1),
    ({"sp": 1.499}, 0),
    ({"sp": 1.5}, 1),
    ({"across": 1.501}, 1),
])
def test_judge_flags_each_limit_just_past_it(changes, count):
    entry = vb_hold.figures(output(**changes))
    problems = vb_hold.judge(entry, 1.2)
    print(f"vb_hold test: {changes}: {problems}")
    assert len(problems) == count


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_largest_peak_in_either_order(first, second):
    results = {("tt", 1.2): {"sp_peak_v": first}, ("fast", 1.2): {"sp_peak_v": second}}
    point, value = vb_hold.largest(results, "sp_peak_v")
    assert value == max(first, second)
    assert point == (("tt", 1.2) if first > second else ("fast", 1.2))


def test_main_fails_without_the_core(tmp_path, capsys):
    assert vb_hold.main(["--core", str(tmp_path / "none.spice"), "--build", str(tmp_path)]) == 1
    assert "vb_hold: FAIL missing netlist" in capsys.readouterr().out
