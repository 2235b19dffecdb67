# Fine array written against extracted
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import forms  # noqa: E402
import simulate  # noqa: E402

FREQUENCY = 10e9
TANK_LEVEL = 0.575
POINTS = (("tt", 1.2), ("slow", 1.08), ("fast", 1.2))
MODELS = ("quasi-static", "rf")
CELL = "quelt_finecap"


class CompareError(RuntimeError):
    """A sweep or netlist that can't give the figures."""


def figures(sweep, at=FREQUENCY):
    """C_max, C_min, their range, the least Q over VTUNE and where it lies, at one frequency."""
    index = int(np.argmin(np.abs(sweep["frequency"] - at)))
    if abs(sweep["frequency"][index] - at) > 1e6:
        raise CompareError(f"the sweep has no point at {at / 1e9:g} GHz")
    b = np.asarray(sweep["b"])[:, index]
    g = np.asarray(sweep["g"])[:, index]
    if np.any(b <= 0) or np.any(g <= 0):
        raise CompareError("the cell is not a lossy capacitor at every VTUNE step")
    c = b / (2 * np.pi * at)
    q = b / g
    least = int(np.argmin(q))
    return {"c_max": float(c.max()), "c_min": float(c.min()), "range": float(c.max() - c.min()),
            "q_least": float(q[least]), "q_least_tune": float(sweep["tune"][least])}


def rf_copy(source, folder):
    """A copy of the netlist with rfmode=1 on every varactor line."""
    source = Path(source)
    if not source.is_file():
        raise CompareError(f"missing netlist {source}")
    try:
        text, count = forms.rf_rewrite(source.read_text(), CELL)
    except forms.FormError as error:
        raise CompareError(f"{source}: {error}") from None
    if count == 0:
        raise CompareError(f"{source}: no varactor line to rewrite")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{source.stem}_rf.spice"
    path.write_text(text)
    return path, count


def measure(views, build, vtank=TANK_LEVEL, points=POINTS, workers=2):
    """Figures of each view under both models at each point."""
    build = Path(build)
    includes = {}
    for view, source in views.items():
        includes[(view, "quasi-static")] = Path(source)
        path, count = rf_copy(source, build / "forms")
        print(f"fine_compare: {view}: rfmode=1 on {count} varactor lines")
        includes[(view, "rf")] = path
    jobs = [(point, view, model) for point in points for view in views for model in MODELS]

    def job(entry):
        (corner, supply), view, model = entry
        folder = build / f"{corner}_{supply}" / f"{view}_{model}"
        simulate.run("finecap_cv.sp", folder, simulate.header(corner, supply, vtank),
                     {"finecap.inc": includes[(view, model)]})
        result = figures(simulate.fine_admittance(folder / "fine.txt"))
        print(f"fine_compare: {view}, {model} at {corner}, {supply} V done")
        return result

    results = simulate.pool_map(job, jobs, workers)
    return dict(zip(jobs, results))


def report(results):
    """One line a point, view and model."""
    lines = []
    for (corner, supply), view, model in results:
        entry = results[((corner, supply), view, model)]
        lines.append(f"fine_compare: {corner} {supply} V, {view}, {model}: C_max {entry['c_max'] * 1e15:.1f} fF, "
                     f"C_min {entry['c_min'] * 1e15:.1f} fF, range {entry['range'] * 1e15:.1f} fF, "
                     f"least Q {entry['q_least']:.1f} at VTUNE {entry['q_least_tune']:.2f} V")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare the written and extracted fine array at 10 GHz")
    parser.add_argument("--written", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--build", required=True)
    parser.add_argument("--vtank", type=float, default=TANK_LEVEL)
    options = parser.parse_args(arguments)
    try:
        results = measure({"written": options.written, "extracted": options.extracted}, options.build,
                          options.vtank)
    except (CompareError, simulate.SimulationError) as error:
        print(f"fine_compare: FAIL {error}")
        return 1
    for line in report(results):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
