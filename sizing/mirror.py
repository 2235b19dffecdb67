# Top mirror sizing
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402
import tank  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_CURRENT = 100e-6
HEADROOM = 0.45
MC_POINTS = (("tt", 1.2), ("slow", 1.08), ("fast", 1.2))
DC_LINES = (
    ("vsg_v", "iout_ma", "ratio", "gm_id"),
    ("ratio_low", "ratio_high", "margin_v", "margin_top_v"),
    ("gout_ms", "unit_gout_ms", "unit_ratio"),
    ("unit_vsg_v", "overdrive_v"),
)
MC_LINES = (
    ("samples", "seed", "ratio_mean", "ratio_sigma", "sigma_pct"),
    ("ratio_least", "ratio_most"),
)
MISMATCH_NAMES = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")

# Agreement asked of each figure with its hand value or second simulation
AGREEMENT = {"ratio": 0.01, "gout": 0.05, "vsg": 0.005, "overdrive": 0.2, "sigma": 0.3}


class MirrorError(RuntimeError):
    """Sizes, kit data or results that can't be used."""


def unit(sizes):
    """Unit width, length, fingers and the unit counts of the mirror's sizes."""
    try:
        finger = float(sizes["finger"])
        fingers = int(sizes["fingers"])
        reference = int(sizes["reference"])
        ratio = int(sizes["ratio"])
        return {"width": finger * fingers, "length": float(sizes["length"]), "fingers": fingers,
                "references": reference, "outputs": ratio * reference, "ratio": ratio}
    except (KeyError, ValueError) as error:
        raise MirrorError(f"mirror sizes are incomplete or garbled: {error}") from None


def header(corner, supply, sizes, mismatch=False):
    """MOS corner library, temperature and sizes of one run."""
    if corner not in simulate.CORNERS:
        raise MirrorError(f"unknown corner '{corner}'")
    values = simulate.CORNERS[corner]
    library = values["mos"] + ("_mismatch" if mismatch else "")
    device = unit(sizes)
    return "\n".join([
        f"* {corner} corner at {supply} V, written by sizing/mirror.py",
        f".lib cornerMOSlv.lib {library}",
        f".temp {values['temp']}",
        f".param vdd={supply} iref={REFERENCE_CURRENT} unit_w={device['width']} unit_l={device['length']}"
        f" unit_ng={device['fingers']} references={device['references']}",
        f".csparam outputs={device['outputs']}",
    ]) + "\n"


def read_lines(output, lines):
    """The figures of every expected line, each line once with exactly its names, each value finite."""
    figures = {}
    for keys in lines:
        try:
            rows = simulate.read_figures(output, keys[0])
        except simulate.SimulationError as error:
            raise MirrorError(str(error)) from None
        if len(rows) != 1 or list(rows[0]) != list(keys):
            raise MirrorError(f"the '{keys[0]}' line holds {rows}, expected {', '.join(keys)} once")
        for key, value in rows[0].items():
            if not math.isfinite(value):
                raise MirrorError(f"{key} = {value} is not finite")
        figures.update(rows[0])
    return figures


def read_dc(output):
    return read_lines(output, DC_LINES)


def read_mc(output):
    figures = read_lines(output, MC_LINES)
    if figures["samples"] < 2 or figures["ratio_sigma"] <= 0:
        raise MirrorError(f"Monte Carlo of {figures['samples']:g} samples gave sigma {figures['ratio_sigma']:g}")
    return figures


def kit_mismatch(path):
    """The lv PMOS mismatch coefficients of the kit's model file."""
    path = Path(path)
    if not path.is_file():
        raise MirrorError(f"no mismatch model file {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*\.param\s+sg13g2_lv_pmos_(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in MISMATCH_NAMES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MirrorError(f"{path}: unparsed value in '{line.strip()}'") from None
    missing = [name for name in MISMATCH_NAMES if name not in found]
    if missing:
        raise MirrorError(f"{path}: no lv PMOS {', '.join(missing)}")
    return found


def pelgrom(coefficients, device, gm_id):
    """Relative sigma of the ratio by hand.

    The kit draws for each device a threshold with sigma delvto_mm / sqrt(W L), a mobility
    factor with sigma factuo_mm / sqrt(W L), both in um, and a width and a length with the
    absolute sigmas dw_mm and dl_mm. A unit's current then varies by gm/Id times the threshold,
    plus the mobility, W and L terms (long-channel, I ~ W / L). The reference sets the gate, so
    the ratio varies by the mean of the outputs less the mean of the reference units."""
    area = device["width"] * device["length"]
    unit_variance = ((gm_id * coefficients["delvto_mm"]) ** 2 / area
                     + coefficients["factuo_mm"] ** 2 / area
                     + (coefficients["dw_mm"] * 1e6 / device["width"]) ** 2
                     + (coefficients["dl_mm"] * 1e6 / device["length"]) ** 2)
    return math.sqrt(unit_variance * (1 / device["references"] + 1 / device["outputs"]))


def hand_ratio(figures, ratio):
    """Ratio at VDD - 0.5 V from the output conductance, with the reference at V_SD = V_SG."""
    current = figures["iout_ma"]
    return ratio * (1 + figures["gout_ms"] / current * (0.5 - figures["vsg_v"]))


def hand_top_ratio(figures, supply):
    """Ratio at V_OUT = 0.75 V, the least of the sweep, from the ratio and conductance at VDD - 0.5 V."""
    return figures["ratio"] + figures["gout_ms"] / (REFERENCE_CURRENT * 1e3) * (supply - 0.5 - 0.75)


def relative(value, reference):
    return abs(value - reference) / abs(reference)


def agreement(figures, ratio, supply):
    """Each figure against its hand value or second simulation: name, value, other, error, limit."""
    rows = [
        ("ratio against the lone unit", figures["ratio"], figures["unit_ratio"],
         relative(figures["ratio"], figures["unit_ratio"]), AGREEMENT["ratio"]),
        ("ratio against the hand value", figures["ratio"], hand_ratio(figures, ratio),
         relative(figures["ratio"], hand_ratio(figures, ratio)), AGREEMENT["ratio"]),
        ("least ratio of the sweep against the hand value", figures["ratio_low"], hand_top_ratio(figures, supply),
         relative(figures["ratio_low"], hand_top_ratio(figures, supply)), AGREEMENT["ratio"]),
        ("output conductance against the lone unit (mS)", figures["gout_ms"], figures["unit_gout_ms"],
         relative(figures["gout_ms"], figures["unit_gout_ms"]), AGREEMENT["gout"]),
        ("V_SG against the lone diode (V)", figures["vsg_v"], figures["unit_vsg_v"],
         abs(figures["vsg_v"] - figures["unit_vsg_v"]), AGREEMENT["vsg"]),
        ("saturation voltage against V_SG - V_th (V)", HEADROOM - figures["margin_v"], figures["overdrive_v"],
         relative(HEADROOM - figures["margin_v"], figures["overdrive_v"]), AGREEMENT["overdrive"]),
    ]
    return rows


def least(results, key):
    """The point with the least value of a figure."""
    if not results:
        raise MirrorError("no results")
    return min(results, key=lambda point: results[point][key])


def saturation_problems(results):
    """Points whose output is not saturated with 0.45 V across it."""
    return [f"{point_name(point)}: saturation margin {figures['margin_v']:.3f} V with {HEADROOM} V across the output"
            for point, figures in results.items() if not figures["margin_v"] > 0]


def point_name(point):
    corner, supply, *view = point
    return " ".join([corner, f"{supply} V", *view])


def table(rows):
    widths = [max(len(str(row[index])) for row in rows) for index in range(len(rows[0]))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows)


def run_dc(build, corner, supply, view, netlist, sizes):
    folder = Path(build) / f"{corner}_{supply}" / f"dc_{view}"
    output = simulate.run("mirror_dc.sp", folder, header(corner, supply, sizes), {"mirror.inc": netlist})
    print(f"mirror: dc ({view}) at {corner}, {supply} V done")
    return read_dc(output)


def run_mc(build, corner, supply, netlist, sizes):
    folder = Path(build) / f"{corner}_{supply}" / "mc_schematic"
    output = simulate.run("mirror_mc.sp", folder, header(corner, supply, sizes, mismatch=True),
                          {"mirror.inc": netlist})
    print(f"mirror: Monte Carlo at {corner}, {supply} V done")
    return read_mc(output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Size the top mirror at every corner and supply")
    parser.add_argument("--build", default="build/mirror")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--extracted")
    parser.add_argument("--sizes", default=str(ROOT / "layout" / "sizes.tcl"))
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args(arguments)

    try:
        sizes = tank.read_sizes(options.sizes).get("quelt_pmirror")
        if sizes is None:
            raise MirrorError(f"{options.sizes}: no sizes for quelt_pmirror")
        device = unit(sizes)
        coefficients = kit_mismatch(simulate.kit() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib")
        views = {"schematic": options.schematic}
        if options.extracted:
            views["extracted"] = options.extracted
        print(f"mirror: {device['references']} reference and {device['outputs']} output units of "
              f"{device['width']:g} um x {device['length']:g} um in {device['fingers']} fingers")

        jobs = [(corner, supply, view) for corner, supply in simulate.points() for view in views]
        with ThreadPoolExecutor(options.workers) as pool:
            dc = pool.map(lambda job: run_dc(options.build, *job, views[job[2]], sizes), jobs)
            mc = pool.map(lambda point: run_mc(options.build, *point, options.schematic, sizes), MC_POINTS)
            results = dict(zip(jobs, dc))
            spread = dict(zip(MC_POINTS, mc))
    except (MirrorError, simulate.SimulationError, tank.BudgetError) as error:
        print(f"mirror: ERROR {error}")
        return 2

    # Figures at every point
    rows = [("point", "V_SG (V)", "I_out (mA)", "ratio", "ratio 0.45-0.75 V", "margin (V)",
             "margin at 0.75 V (V)", "g_out (mS)")]
    for point, figures in results.items():
        rows.append((point_name(point), f"{figures['vsg_v']:.3f}", f"{figures['iout_ma']:.3f}",
                     f"{figures['ratio']:.2f}", f"{figures['ratio_low']:.2f} to {figures['ratio_high']:.2f}",
                     f"{figures['margin_v']:.3f}", f"{figures['margin_top_v']:.3f}", f"{figures['gout_ms']:.3f}"))
    print("\n" + table(rows) + "\n")

    # Monte Carlo against the hand estimate
    problems = saturation_problems(results)
    rows = [("point", "samples", "seed", "mean", "sigma", "sigma (%)", "range")]
    for (corner, supply), figures in spread.items():
        rows.append((point_name((corner, supply)), f"{figures['samples']:.0f}", f"{figures['seed']:.0f}",
                     f"{figures['ratio_mean']:.2f}", f"{figures['ratio_sigma']:.3f}", f"{figures['sigma_pct']:.2f}",
                     f"{figures['ratio_least']:.2f} to {figures['ratio_most']:.2f}"))
    print(table(rows) + "\n")
    typical = results[("tt", 1.2, "schematic")]
    hand = 100 * pelgrom(coefficients, device, typical["gm_id"])
    measured = spread[("tt", 1.2)]["sigma_pct"]
    print(f"mirror: Pelgrom hand estimate at tt, 1.2 V: sigma {hand:.2f} % (gm/Id {typical['gm_id']:.2f} /V),"
          f" Monte Carlo {measured:.2f} %")
    if relative(measured, hand) > AGREEMENT["sigma"]:
        problems.append(f"Monte Carlo sigma {measured:.2f} % and hand estimate {hand:.2f} % differ by more than "
                        f"{100 * AGREEMENT['sigma']:.0f} %")

    # Hand values and second simulations at tt, 1.2 V
    rows = [("tt, 1.2 V, schematic", "value", "other", "difference", "limit")]
    for name, value, other, error, limit in agreement(typical, device["ratio"], 1.2):
        rows.append((name, f"{value:.4g}", f"{other:.4g}", f"{error:.3g}", f"{limit:g}"))
        if error > limit:
            problems.append(f"{name}: {value:.4g} against {other:.4g}")
    print(table(rows) + "\n")

    # Extracted against written at every point
    if "extracted" in views:
        rows = [("point", "ratio written", "ratio extracted", "change (%)", "V_SG change (mV)")]
        for corner, supply in simulate.points():
            written = results[(corner, supply, "schematic")]
            extracted = results[(corner, supply, "extracted")]
            rows.append((point_name((corner, supply)), f"{written['ratio']:.3f}", f"{extracted['ratio']:.3f}",
                         f"{100 * (extracted['ratio'] / written['ratio'] - 1):+.2f}",
                         f"{1000 * (extracted['vsg_v'] - written['vsg_v']):+.2f}"))
        print(table(rows) + "\n")

    worst = least(results, "margin_v")
    print(f"mirror: least saturation margin {results[worst]['margin_v']:.3f} V at {point_name(worst)}")
    for problem in problems:
        print(f"mirror: FAIL {problem}")
    print(f"mirror: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
