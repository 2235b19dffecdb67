# VB hold study
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import simulate  # noqa: E402

POINTS = (("tt", 1.2), ("fast", 1.2), ("slow", 1.08))
SETTLE = 0.01
RIPPLE = 0.01
BREAKDOWN = 1.5


class HoldError(RuntimeError):
    """A run that gave no figures."""


def figures(output):
    """The steady and step figures of one run."""
    steady = simulate.read_figures(output, "vb_steady_v")
    step = simulate.read_figures(output, "vb_step_v")
    if len(steady) != 1 or len(step) != 1:
        raise HoldError("expected one steady and one step line")
    return {**steady[0], **step[0]}


def judge(entry, supply, share=simulate.BIAS_SHARE):
    """Problems of one point: VB off its share of VDD or rippling at code 0, or a switch-node peak at breakdown."""
    problems = []
    target = share * supply
    if not abs(entry["vb_steady_v"] - target) <= SETTLE:
        problems.append(f"VB sits at {entry['vb_steady_v']:.4f} V, more than {SETTLE * 1e3:.0f} mV off {target:.3f} V")
    if not entry["ripple_v"] <= RIPPLE:
        problems.append(f"VB ripples {entry['ripple_v'] * 1e3:.1f} mV peak to peak, over {RIPPLE * 1e3:.0f} mV")
    for key, name in (("sp_peak_v", "SP"), ("sn_peak_v", "SN"), ("across_peak_v", "SP - SN")):
        if not entry[key] < BREAKDOWN:
            problems.append(f"{name} peaks at {entry[key]:.3f} V, at or over {BREAKDOWN} V")
    return problems


def largest(results, key):
    """The point where a figure is largest, and the figure."""
    point = max(results, key=lambda item: results[item][key])
    return point, results[point][key]


def measure(core, build, points=POINTS, workers=2):
    build = Path(build)
    core = Path(core)
    if not core.is_file():
        raise HoldError(f"missing netlist {core}")

    def job(point):
        corner, supply = point
        folder = build / f"{corner}_{supply}"
        output = simulate.run("vb_hold.sp", folder, simulate.header(corner, supply, 0.575), {"core.inc": core})
        print(f"vb_hold: {corner}, {supply} V done")
        return figures(output)

    return dict(zip(points, simulate.pool_map(job, list(points), workers)))


def report(results):
    lines = []
    failed = False
    for (corner, supply), entry in results.items():
        lines.append(f"vb_hold: {corner} {supply} V: code 0 VB {entry['vb_steady_v']:.4f} V, ripple "
                     f"{entry['ripple_v'] * 1e3:.2f} mV, peaks SP {entry['sp_peak_v']:.3f} V, SN {entry['sn_peak_v']:.3f} V, "
                     f"across the switch {entry['across_peak_v']:.3f} V; code 7 to 0: VB {entry['vb_step_v']:.4f} V before, "
                     f"{entry['least_v']:.4f} V at its lowest, {entry['end_v']:.4f} V at 60 ns")
        for problem in judge(entry, supply):
            failed = True
            lines.append(f"vb_hold: FAIL {corner} {supply} V: {problem}")
    (corner, supply), peak = largest(results, "sp_peak_v")
    lines.append(f"vb_hold: largest switch-node peak {peak:.3f} V at {corner}, {supply} V")
    return lines, not failed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="VB of the written core against the tank swing and a code step")
    parser.add_argument("--core", default="build/spice/quelt_vco_core.spice")
    parser.add_argument("--build", default="build/vb_hold")
    options = parser.parse_args(arguments)
    try:
        lines, ok = report(measure(options.core, options.build))
    except (HoldError, simulate.SimulationError) as error:
        print(f"vb_hold: FAIL {error}")
        return 1
    for line in lines:
        print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
