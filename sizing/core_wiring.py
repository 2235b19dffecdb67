# Core wiring across the tank
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import simulate  # noqa: E402
import tank  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 10e9
POINT = ("tt", 1.2)
CODES = (0, 7)
CELL = "quelt_vco_core"
PARTS = ("quelt_ccpair", "quelt_pmirror", "quelt_capbank3", "quelt_finecap")
ALLOWANCE = tank.WIRING_CAPACITANCE


class WiringError(RuntimeError):
    """A netlist or a run that can't give the core's wiring figures."""


def subcircuits(text, source):
    """Each subcircuit of a netlist as its name and its lines, .subckt to .ends; each name once."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if name is not None or len(words) < 2:
                raise WiringError(f"{source}: unparsed subcircuit line '{line}'")
            name = words[1]
            if name in found:
                raise WiringError(f"{source}: subcircuit {name} is written twice")
            found[name] = [line]
        elif name is not None:
            found[name].append(line)
            if head.startswith(".ends"):
                name = None
    if name is not None:
        raise WiringError(f"{source}: subcircuit {name} has no .ends")
    return found


def cells_netlist(written, parts, path):
    """The core's schematic with each primitive replaced by its extracted cell, written to path.

    written is the core's LVS schematic, whose top subcircuit places the primitives and the VB divider;
    parts maps each primitive to its extracted netlist.
    """
    written = Path(written)
    if not written.is_file():
        raise WiringError(f"missing netlist {written}")
    top = subcircuits(written.read_text(), written).get(CELL)
    if top is None:
        raise WiringError(f"{written}: no subcircuit {CELL}")
    placed = {line.split()[-1] for line in top[1:] if line[:1].lower() == "x" and line.split()[-1].startswith("quelt_")}
    if placed != set(parts):
        raise WiringError(f"{written}: the core places {sorted(placed)}, not {sorted(parts)}")
    blocks = ["* Core from its extracted cells, written by sizing/core_wiring.py", *top]
    for name, source in parts.items():
        source = Path(source)
        if not source.is_file():
            raise WiringError(f"missing netlist {source}")
        found = subcircuits(source.read_text(), source)
        if name not in found:
            raise WiringError(f"{source}: no subcircuit {name}")
        blocks += found[name]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(blocks) + "\n")
    return path


def admittance(tables, at=FREQUENCY):
    """Differential capacitance and conductance of each code at one frequency."""
    figures = {}
    for table in tables:
        codes = set(table["code_n"])
        if len(codes) != 1:
            raise WiringError("a sweep mixes codes")
        code = int(codes.pop())
        if code in figures:
            raise WiringError(f"code {code} is swept twice")
        index = int(np.argmin(np.abs(table["frequency"] - at)))
        if abs(table["frequency"][index] - at) > 1e6:
            raise WiringError(f"the sweep has no point at {at / 1e9:g} GHz")
        b = float(table["b"][index])
        if b <= 0:
            raise WiringError(f"code {code} is not capacitive at {at / 1e9:g} GHz")
        figures[code] = {"c": b / (2 * math.pi * at), "g": float(table["g"][index])}
    if sorted(figures) != list(CODES):
        raise WiringError(f"codes {sorted(figures)}, expected {list(CODES)}")
    return figures


def difference(core, cells):
    """The core's wiring at each code: the core less its cells, in capacitance and conductance."""
    return {code: {"c": core[code]["c"] - cells[code]["c"], "g": core[code]["g"] - cells[code]["g"]} for code in CODES}


def worst(wiring):
    """The code whose wiring capacitance is the largest."""
    return max(CODES, key=lambda code: wiring[code]["c"])


def within(capacitance, allowance=ALLOWANCE):
    """True where the wiring capacitance lies within the tank budget's allowance."""
    return capacitance <= allowance


def run(view, netlist, build, point=POINT):
    """The 10 GHz admittance of one view of the core at codes 0 and 7."""
    corner, supply = point
    folder = Path(build) / view
    inductor = ROOT / "benches" / "models" / "tank_inductor.spice"
    output = simulate.run("core_ac.sp", folder, simulate.header(corner, supply, 0.6),
                          {"inductor.inc": inductor, "core.inc": netlist})
    levels = simulate.read_figures(output, "core_code")
    if sorted(int(row["core_code"]) for row in levels) != list(CODES):
        raise WiringError(f"{folder}: operating points for codes {[row['core_code'] for row in levels]}")
    figures = admittance(simulate.read_table(folder / "core.txt", ["code_n", "g", "b"]))
    for row in levels:
        figures[int(row["core_code"])]["tank_v"] = row["tank_v"]
    print(f"core_wiring: {view} at {corner}, {supply} V done")
    return figures


def report(core, cells, allowance=ALLOWANCE):
    """Lines of the study: each view and the wiring at each code, and the verdict."""
    wiring = difference(core, cells)
    lines = []
    for code in CODES:
        for name, figures in (("extracted core", core), ("extracted cells", cells), ("core wiring", wiring)):
            entry = figures[code]
            lines.append(f"core_wiring: code {code}, {name}: C = {entry['c'] * 1e15:.2f} fF, "
                         f"G = {entry['g'] * 1e6:.1f} uS")
    code = worst(wiring)
    capacitance = wiring[code]["c"]
    verdict = "within" if within(capacitance, allowance) else "over"
    lines.append(f"core_wiring: largest wiring capacitance {capacitance * 1e15:.2f} fF at code {code}, "
                 f"{verdict} the {allowance * 1e15:.0f} fF allowance")
    return lines, within(capacitance, allowance)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The capacitance and loss that the core's wiring adds across the tank")
    parser.add_argument("--core", default="build/extracted/quelt_vco_core.spice")
    parser.add_argument("--written", default="build/spice/quelt_vco_core.spice")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted cells")
    parser.add_argument("--build", default="build/core_wiring")
    options = parser.parse_args(arguments)
    try:
        core_netlist = Path(options.core)
        if not core_netlist.is_file():
            raise WiringError(f"missing netlist {core_netlist}")
        parts = {name: Path(options.extracted) / f"{name}.spice" for name in PARTS}
        cells_path = cells_netlist(options.written, parts, Path(options.build) / "cells.spice")
        core = run("core", core_netlist, options.build)
        cells = run("cells", cells_path, options.build)
        lines, ok = report(core, cells)
    except (WiringError, simulate.SimulationError) as error:
        print(f"core_wiring: FAIL {error}")
        return 1
    for line in lines:
        print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
