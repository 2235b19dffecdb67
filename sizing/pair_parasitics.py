# Pair parasitics study
import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

import simulate
import spice
import tank

ROOT = Path(__file__).resolve().parents[1]
NETS = ("LP", "LN", "VSS")
POINTS = (("slow", 1.08), ("fast", 1.2))
FREQUENCY = 8.9e9

# Resistor paths, and the variants of the extracted netlist that the study simulates
PATHS = ("gate", "drain", "rails", "source", "substrate")
COUPLINGS = ("LP-LN", "LP-VSS", "LN-VSS")
VARIANTS = {
    "gate R shorted": {"short": {"gate"}},
    "drain R shorted": {"short": {"drain"}},
    "rail and strap R shorted": {"short": {"rails"}},
    "source and bus R shorted": {"short": {"source"}},
    "substrate R shorted": {"short": {"substrate"}},
    "all R shorted": {"short": set(PATHS)},
    "LP-LN C removed": {"drop": {"LP-LN"}},
    "C to VSS removed": {"drop": {"LP-VSS", "LN-VSS"}},
    "all C removed": {"drop": set(COUPLINGS)},
    "devices alone": {"short": set(PATHS), "drop": set(COUPLINGS)},
}


class StudyError(RuntimeError):
    """A netlist that can't be read as an extracted pair, or a run that gave no figure."""


def net_of(node):
    """The port net of a sub-node, from the label that names it."""
    if node == "0":
        return "VSS"
    for net in NETS:
        if node == net or node.startswith(net + "__"):
            return net
    raise StudyError(f"node '{node}' belongs to no port of the pair")


class Extracted:
    """An extracted pair: its device lines, wire resistors and wire capacitors."""

    def __init__(self, text, name="netlist"):
        self.head, self.devices, self.resistors, self.capacitors, self.tail = [], [], [], [], []
        inside = False
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                (self.tail if self.devices else self.head).append(line)
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if words[1:] != ["quelt_ccpair", *NETS]:
                    raise StudyError(f"{name}: subcircuit '{' '.join(words[1:])}' is not quelt_ccpair LP LN VSS")
                self.head.append(line)
                inside = True
            elif keyword == ".ends":
                self.tail.append(line)
                inside = False
            elif not inside:
                raise StudyError(f"{name}: line outside the subcircuit '{line}'")
            elif keyword[0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) != 5:
                    raise StudyError(f"{name}: unparsed device line '{line}'")
                self.devices.append({"name": words[0], "nodes": nodes[:4], "model": nodes[4],
                                     "parameters": [word for word in words[1:] if "=" in word]})
            elif keyword[0] in "rc" and len(words) == 4:
                entry = {"name": words[0], "nodes": words[1:3], "value": spice.value(words[3], line, StudyError)}
                (self.resistors if keyword[0] == "r" else self.capacitors).append(entry)
            else:
                raise StudyError(f"{name}: unparsed line '{line}'")
        if not self.devices:
            raise StudyError(f"{name}: no MOS device")
        if inside or not self.tail:
            raise StudyError(f"{name}: no .ends")
        self.roles = self.terminals()

    def terminals(self):
        """Each device terminal's node, with its role: gate, diffusion for drain and source, or bulk."""
        roles = {}
        for device in self.devices:
            drain, gate, source, bulk = device["nodes"]
            roles.setdefault(gate, set()).add("gate")
            roles.setdefault(drain, set()).add("diffusion")
            roles.setdefault(source, set()).add("diffusion")
            roles.setdefault(bulk, set()).add("bulk")
        return roles

    def path(self, resistor):
        """The path of a wire resistor on LP or LN: a device's gate or drain, or the rails and straps between.

        On VSS a resistor with a device's bulk at one end is substrate, and the rest is the sources, bus and ring.
        """
        first, second = resistor["nodes"]
        net = net_of(first)
        if net_of(second) != net:
            raise StudyError(f"resistor {resistor['name']} joins {first} and {second} of two nets")
        ends = self.roles.get(first, set()) | self.roles.get(second, set())
        if net == "VSS":
            return "substrate" if "bulk" in ends else "source"
        if "gate" in ends:
            return "gate"
        if "diffusion" in ends:
            return "drain"
        return "rails"

    def coupling(self, capacitor):
        """The pair of nets that a wire capacitor joins, in the order of COUPLINGS."""
        nets = sorted({net_of(node) for node in capacitor["nodes"]}, key=NETS.index)
        name = "-".join(nets)
        if name not in COUPLINGS:
            raise StudyError(f"capacitor {capacitor['name']} lies within net {nets[0]}")
        return name

    def totals(self):
        """Wire capacitance by coupling and wire resistors by path."""
        capacitance = {name: 0.0 for name in COUPLINGS}
        for capacitor in self.capacitors:
            capacitance[self.coupling(capacitor)] += capacitor["value"]
        count = {name: 0 for name in PATHS}
        for resistor in self.resistors:
            count[self.path(resistor)] += 1
        return capacitance, count

    def variant(self, short=(), drop=()):
        """The netlist text with the resistors of some paths shorted and the capacitors of some couplings removed."""
        for name in short:
            if name not in PATHS:
                raise StudyError(f"unknown resistor path '{name}'")
        for name in drop:
            if name not in COUPLINGS:
                raise StudyError(f"unknown coupling '{name}'")

        # Merge the ends of shorted resistors, keeping a port's own name
        nodes = spice.Nodes(keep=lambda node: node not in NETS)
        find = nodes.find
        kept = []
        for resistor in self.resistors:
            if self.path(resistor) in short:
                nodes.join(*resistor["nodes"])
            else:
                kept.append(resistor)
        lines = list(self.head)
        for device in self.devices:
            nodes = " ".join(find(node) for node in device["nodes"])
            lines.append(f"{device['name']} {nodes} {device['model']} {' '.join(device['parameters'])}")
        for resistor in kept:
            first, second = (find(node) for node in resistor["nodes"])
            if first != second:
                lines.append(f"{resistor['name']} {first} {second} {resistor['value']:.6g}")
        for capacitor in self.capacitors:
            first, second = (find(node) for node in capacitor["nodes"])
            if self.coupling(capacitor) not in drop and first != second:
                lines.append(f"{capacitor['name']} {first} {second} {capacitor['value']:.6e}")
        return "\n".join(lines + self.tail) + "\n"


# Capacitance split by piece

PIECE = re.compile(r"^(LP|LN)_([a-z0-9_]+)_[0-9]+$")


def piece_of(node):
    """Net and kind of a node of the split extraction; every other node is VSS or the substrate under it."""
    match = PIECE.match(node)
    if match:
        return match.group(1), match.group(2).replace("_", " ")
    if node in ("VSS", "0"):
        return "VSS", ""
    raise StudyError(f"node '{node}' of the split extraction is neither a labelled piece nor VSS")


def split(text, name="split netlist"):
    """Capacitance between pieces of different nets, summed by net and kind at both ends.

    Magic marks a capacitor of a node with no device as floating in a comment, which is dropped here.
    """
    sums = defaultdict(float)
    count = 0
    for line in text.splitlines():
        words = line.split("**")[0].split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) != 4:
            raise StudyError(f"{name}: unparsed capacitor '{line}'")
        ends = sorted((piece_of(words[1]), piece_of(words[2])), key=lambda end: (NETS.index(end[0]), end[1]))
        amount = spice.value(words[3], line, StudyError)
        count += 1
        if ends[0][0] != ends[1][0]:
            sums[tuple(ends)] += amount
    if not count:
        raise StudyError(f"{name}: no capacitor")
    return dict(sums)


def differential(sums):
    """Each kind's share of the differential capacitance: all of a coupling across the tank, a quarter of one to VSS."""
    shares = defaultdict(float)
    for (first, second), amount in sums.items():
        if second[0] == "VSS":
            shares[first[1]] += amount / 4
        else:
            shares[" to ".join(sorted({first[1], second[1]})) + ", across"] += amount
    return dict(shares)


def layers(gds, build):
    """Cut the vias of LP and LN, label every piece, extract it with Magic and split its capacitance."""
    gds = Path(gds)
    if not gds.is_file():
        raise StudyError(f"missing layout {gds}")
    klayout = os.environ.get("PYTHON_EXE", "")
    if not klayout:
        raise StudyError("PYTHON_EXE must name KLayout's Python")
    root = os.environ.get("PDK_ROOT", "")
    rc = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise StudyError(f"no Magic setup at {rc}")
    folder = Path(build) / "split"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cell = gds.stem
    result = subprocess.run([klayout, str(ROOT / "sizing" / "pair_split.py"), str(gds), str(folder / f"{cell}.gds")],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout.strip())
    if result.returncode != 0:
        raise StudyError(f"pair_split.py failed: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    environment = dict(os.environ, QUELT_GDS=f"{cell}.gds", QUELT_CELL=cell)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "sizing" / "split_extract.tcl")],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=600)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    netlist = folder / f"{cell}.spice"
    if not netlist.is_file() or "exttospice finished" not in result.stdout + result.stderr:
        raise StudyError(f"Magic wrote no split extraction, see {folder / 'magic.log'}")
    return split(netlist.read_text(), str(netlist))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"missing netlist {path}")
    return Extracted(path.read_text(), str(path))


def figures(sweep, gm, at=FREQUENCY):
    """Differential capacitance and loss of the pair at one frequency; the loss adds back gm / 2."""
    c, g = tank.at_frequency(sweep, at)
    return {"c": c, "loss": g + gm / 2}


def pair_gm(build, point, width, fingers, mirror):
    """gm of one device of the drawn width at its bias, from the width sweep of the sizing code."""
    corner, supply = point
    folder = Path(build) / f"{corner}_{supply}" / "pair_op"
    inductor = ROOT / "benches" / "models" / "tank_inductor.spice"
    simulate.run("pair_op.sp", folder, simulate.header(corner, supply, 0.6, pair_fingers=fingers),
                 {"inductor.inc": inductor, "mirror.inc": mirror})
    rows = simulate.pair_sweep(folder / "pair.txt")
    widths = [row["width"] for row in rows]
    if not widths[0] <= width <= widths[-1]:
        raise StudyError(f"pair width {width} um lies outside the sweep {widths[0]} to {widths[-1]} um")
    return float(np.interp(width, widths, [row["gm"] for row in rows]))


def pair_run(build, point, name, netlist, mirror):
    """The pair cell's differential admittance at its bias on the top mirror."""
    corner, supply = point
    folder = Path(build) / f"{corner}_{supply}" / name.replace(" ", "_")
    inductor = ROOT / "benches" / "models" / "tank_inductor.spice"
    simulate.run("pair_ac.sp", folder, simulate.header(corner, supply, 0.6),
                 {"inductor.inc": inductor, "mirror.inc": mirror, "pair.inc": netlist})
    return simulate.pair_cell(folder / "pair_cell.txt")


def study(build, written, extracted, mirror, width, fingers, points=POINTS, workers=2):
    """Written, extracted and every variant at each point: capacitance and loss at FREQUENCY."""
    build = Path(build)
    netlist = read(extracted)
    folder = build / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {"written": Path(written), "extracted": Path(extracted)}
    for name, change in VARIANTS.items():
        path = folder / f"{name.replace(' ', '_')}.spice"
        path.write_text(netlist.variant(**change))
        netlists[name] = path

    print(f"pair_parasitics: gm at {len(points)} points")
    gm = dict(zip(points, simulate.pool_map(lambda point: pair_gm(build, point, width, fingers, mirror), points,
                                            workers)))
    jobs = [(point, name) for point in points for name in netlists]

    def job(entry):
        point, name = entry
        result = figures(pair_run(build, point, name, netlists[name], mirror), gm[point])
        print(f"pair_parasitics: {name} at {point[0]}, {point[1]} V: {result['c'] * 1e15:.1f} fF, "
              f"{result['loss'] * 1e3:.3f} mS")
        return result

    print(f"pair_parasitics: {len(jobs)} runs of the pair")
    results = dict(zip(jobs, simulate.pool_map(job, jobs, workers)))
    return {"gm": gm, "results": results, "totals": netlist.totals()}


def table(data, points=POINTS):
    """Rows of the study: each netlist's figures and what the extraction loses against it."""
    rows = []
    for point in points:
        extracted = data["results"][(point, "extracted")]
        for (where, name), result in data["results"].items():
            if where != point:
                continue
            rows.append({"point": point, "name": name, "c": result["c"], "loss": result["loss"],
                         "c_share": extracted["c"] - result["c"], "loss_share": extracted["loss"] - result["loss"]})
    return rows


def report(data, points=POINTS):
    lines = []
    capacitance, count = data["totals"]
    lines.append("pair_parasitics: wire capacitance " + ", ".join(
        f"{name} {amount * 1e15:.2f} fF" for name, amount in capacitance.items()))
    lines.append("pair_parasitics: wire resistors " + ", ".join(f"{name} {number}" for name, number in count.items()))
    lines.append(f"pair_parasitics: at {FREQUENCY / 1e9:g} GHz, differential; share is extracted less the row")
    lines.append(f"{'point':<12} {'netlist':<26} {'C (fF)':>8} {'loss (mS)':>10} {'C share':>8} {'loss share':>11}")
    for row in table(data, points):
        point = f"{row['point'][0]} {row['point'][1]:g} V"
        lines.append(f"{point:<12} {row['name']:<26} {row['c'] * 1e15:8.1f} {row['loss'] * 1e3:10.3f} "
                     f"{row['c_share'] * 1e15:8.1f} {row['loss_share'] * 1e3:11.3f}")
    return "\n".join(lines)


def layer_report(sums):
    lines = ["pair_parasitics: wire capacitance by piece (fF); across is LP to LN, differential counts a quarter of VSS"]
    kinds = sorted({end[1] for pair in sums for end in pair if end[0] != "VSS"})
    lines.append(f"{'piece':<14} {'LP to VSS':>10} {'LN to VSS':>10}")
    for kind in kinds:
        lines.append(f"{kind:<14} {sums.get((('LP', kind), ('VSS', '')), 0) * 1e15:10.2f} "
                     f"{sums.get((('LN', kind), ('VSS', '')), 0) * 1e15:10.2f}")
    for (first, second), amount in sorted(sums.items(), key=lambda item: -item[1]):
        if second[0] != "VSS":
            lines.append(f"across, LP {first[1]} to LN {second[1]}: {amount * 1e15:.2f}")
    totals = defaultdict(float)
    for (first, second), amount in sums.items():
        totals[f"{first[0]}-{second[0]}"] += amount
    lines.append("totals: " + ", ".join(f"{name} {amount * 1e15:.2f}" for name, amount in sorted(totals.items())))
    shares = differential(sums)
    lines.append("differential share: " + ", ".join(
        f"{name} {amount * 1e15:.2f}" for name, amount in sorted(shares.items(), key=lambda item: -item[1])))
    lines.append(f"differential total: {sum(shares.values()) * 1e15:.2f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Split the extracted pair's extra capacitance and loss by part")
    parser.add_argument("--written", default="build/spice/quelt_ccpair.spice")
    parser.add_argument("--extracted", default="build/extracted/quelt_ccpair.spice")
    parser.add_argument("--mirror", default="build/extracted/quelt_pmirror.spice")
    parser.add_argument("--sizes", default="layout/sizes.tcl")
    parser.add_argument("--gds", default="build/gds/quelt_ccpair.gds")
    parser.add_argument("--build", default="build/pair_parasitics")
    options = parser.parse_args(arguments)
    try:
        sizes = tank.read_sizes(options.sizes)["quelt_ccpair"]
        for path in (options.written, options.extracted, options.mirror):
            if not Path(path).is_file():
                raise StudyError(f"missing input {path}")
        sums = layers(options.gds, options.build)
        print(layer_report(sums))
        data = study(options.build, options.written, options.extracted, options.mirror,
                     float(sizes["width"]), int(sizes["fingers"]))
    except (StudyError, simulate.SimulationError, tank.BudgetError, KeyError) as error:
        print(f"pair_parasitics: FAIL {error}")
        return 1
    print(report(data))
    return 0


if __name__ == "__main__":
    sys.exit(main())
