# Driver input parasitics
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import simulate  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELL = "quelt_vco_drv"
FREQUENCY = 10e9
VTANK = 0.575
POINTS = (("tt", 1.2), ("slow", 1.08))
SIDES = (("INP", "bp"), ("INN", "bn"))
INPUTS = {"INP", "INN"}
BASES = {"bp", "bn"}


class ParasiticsError(RuntimeError):
    """A netlist or a simulator output that can't be read as the extracted driver."""


def root(node):
    """The schematic net of an extracted piece (bp__w_1_2t0 is a piece of bp)."""
    return node.split("__", 1)[0]


class Netlist:
    """Devices, wire resistors and wire capacitors of one extracted driver."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise ParasiticsError(f"missing netlist {path}")
        self.path = path
        self.ports = None
        self.devices = []
        self.wires = []
        self.capacitors = []
        self.fixed = []
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
        inside = False
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if words[1:2] == [CELL]:
                    self.ports = words[2:]
                    inside = True
                continue
            if keyword == ".ends":
                inside = False
                continue
            if not inside:
                continue
            kind = words[0][0].upper()
            if kind == "X":
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 3:
                    raise ParasiticsError(f"unparsed device line '{line}'")
                parameters = [word for word in words[1:] if "=" in word]
                self.devices.append((words[0], nodes[:-1], nodes[-1], parameters))
            elif kind in "RC" and len(words) == 4:
                entry = (words[0], words[1], words[2], spice.value(words[3], line, ParasiticsError))
                if words[0].startswith("Rw"):
                    self.wires.append(entry)
                elif words[0].startswith("Cw"):
                    self.capacitors.append(entry)
                else:
                    self.fixed.append(entry)
            else:
                raise ParasiticsError(f"unparsed line '{line}'")
        if self.ports is None:
            raise ParasiticsError(f"{path}: no subcircuit {CELL}")
        if not (self.devices or self.fixed or self.wires):
            raise ParasiticsError(f"{path}: the subcircuit {CELL} is empty")

    def text(self, shorted=(), ties=(), dropped=None):
        """The subcircuit with the wires of the shorted nets and the tied node pairs merged, less the dropped capacitors.

        shorted is a set of net names, or "all". dropped takes the two net names of a wire capacitor.
        """
        # Keep the plain net name, so that the ports and probes stay as they are
        nodes = spice.Nodes(keep=lambda node: ("__" in node, node))
        find, join = nodes.find, nodes.join

        kept_wires = []
        for name, first, second, ohms in self.wires:
            if shorted == "all" or (root(first) in shorted and root(second) in shorted):
                join(first, second)
            else:
                kept_wires.append((name, first, second, ohms))
        for first, second in ties:
            join(first, second)

        lines = [f"* {CELL} from {self.path.name}, wiring changed by sizing/driver_parasitics.py",
                 f".subckt {CELL} {' '.join(self.ports)}"]
        for name, nodes, model, parameters in self.devices:
            lines.append(" ".join([name, *(find(node) for node in nodes), model, *parameters]))
        for name, first, second, amount in kept_wires + self.fixed:
            if find(first) != find(second):
                lines.append(f"{name} {find(first)} {find(second)} {amount:.6g}")
        for name, first, second, amount in self.capacitors:
            if dropped is not None and dropped(root(first), root(second)):
                continue
            if find(first) != find(second):
                lines.append(f"{name} {find(first)} {find(second)} {amount:.6g}")
        lines.append(f".ends {CELL}")
        return "\n".join(lines) + "\n"


def effective_resistance(wires, first, second):
    """Resistance between two nodes through the wire resistors alone."""
    if first == second:
        return 0.0
    neighbours = {}
    for _, a, b, ohms in wires:
        if ohms <= 0:
            raise ParasiticsError(f"wire resistor of {ohms} ohm between {a} and {b}")
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)

    # Keep the wires of the first node's piece of net
    piece, queue = {first}, [first]
    while queue:
        for other in neighbours.get(queue.pop(), []):
            if other not in piece:
                piece.add(other)
                queue.append(other)
    if second not in piece:
        raise ParasiticsError(f"no wire joins {first} and {second}")

    # Solve the node equations with the second node grounded and 1 A into the first
    index = {node: number for number, node in enumerate(sorted(piece - {second}))}
    matrix = np.zeros((len(index), len(index)))
    for _, a, b, ohms in wires:
        if a not in piece:
            continue
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += 1 / ohms
                if there in index:
                    matrix[index[here], index[there]] -= 1 / ohms
    current = np.zeros(len(index))
    current[index[first]] = 1.0
    return float(np.linalg.solve(matrix, current)[index[first]])


def landmarks(netlist):
    """Nodes of each side's coupling MIM, divider MIM and pair base."""
    found = {}
    for port, base in SIDES:
        mims = [nodes for _, nodes, model, _ in netlist.devices if model == "cap_cmim"]
        coupling = [nodes for nodes in mims if root(nodes[1]) == port]
        divider = [nodes for nodes in mims if root(nodes[0]) == base and root(nodes[1]) == "VSS"]
        pair = [nodes for _, nodes, model, _ in netlist.devices
                if model == "npn13g2" and len(nodes) == 4 and root(nodes[1]) == base and root(nodes[2]) == "tail"]
        for name, entries in (("coupling MIM", coupling), ("divider MIM", divider), ("pair device", pair)):
            if len(entries) != 1:
                raise ParasiticsError(f"{netlist.path}: {len(entries)} {name}s on {base}, expected one")
        if root(coupling[0][0]) != base:
            raise ParasiticsError(f"{netlist.path}: the coupling MIM on {port} has its top plate on {coupling[0][0]}")
        found[port] = {"port": port, "base": pair[0][1], "coupling_top": coupling[0][0],
                       "coupling_bottom": coupling[0][1], "divider_top": divider[0][0],
                       "divider_bottom": divider[0][1]}
    return found


def series_resistances(netlist):
    """Wire resistance of each side's input, base and divider return paths."""
    rows = []
    for port, nodes in landmarks(netlist).items():
        rows.append({
            "side": port,
            "input to coupling MIM": effective_resistance(netlist.wires, port, nodes["coupling_bottom"]),
            "base to coupling MIM": effective_resistance(netlist.wires, nodes["base"], nodes["coupling_top"]),
            "base to divider MIM": effective_resistance(netlist.wires, nodes["base"], nodes["divider_top"]),
            "divider MIM to VSS": effective_resistance(netlist.wires, nodes["divider_bottom"], "VSS"),
        })
    return rows


# Capacitor groups by the nets at their two ends, each capacitor in exactly one
GROUPS = ("input to VSS", "input to its base", "base to VSS", "base to tail", "input or base to other nets",
          "within one net", "every other capacitor")


def group(first, second):
    """The group of a wire capacitor between two nets."""
    ends = {first, second}
    if first == second:
        return "within one net"
    if ends & INPUTS and "VSS" in ends:
        return "input to VSS"
    if ends in ({"INP", "bp"}, {"INN", "bn"}):
        return "input to its base"
    if ends & BASES and "VSS" in ends:
        return "base to VSS"
    if ends & BASES and "tail" in ends:
        return "base to tail"
    if ends & (INPUTS | BASES):
        return "input or base to other nets"
    return "every other capacitor"


def variants(netlist):
    """Each variant's name and the changes it makes to the extracted netlist."""
    dividers = [(nodes["divider_bottom"], "VSS") for nodes in landmarks(netlist).values()]
    others = {root(node) for _, a, b, _ in netlist.wires for node in (a, b)} - INPUTS - BASES - {"VSS"}
    entries = [
        ("extracted", {}),
        ("input wiring shorted", {"shorted": INPUTS}),
        ("base wiring shorted", {"shorted": BASES}),
        ("divider returns tied to VSS", {"ties": dividers}),
        ("VSS wiring shorted", {"shorted": {"VSS"}}),
        ("other nets' wiring shorted", {"shorted": others}),
        ("every wire shorted", {"shorted": "all"}),
    ]
    for name in GROUPS:
        entries.append((f"C {name} removed", {"dropped": lambda a, b, name=name: group(a, b) == name}))
    entries.append(("every wire capacitor removed", {"dropped": lambda a, b: True}))
    entries.append(("every wire shorted and every wire capacitor removed",
                    {"shorted": "all", "dropped": lambda a, b: True}))
    return entries


def group_sums(netlist):
    """Total wire capacitance in each capacitor group."""
    sums = dict.fromkeys(GROUPS, 0.0)
    for _, first, second, amount in netlist.capacitors:
        sums[group(root(first), root(second))] += amount
    return sums


def admittance(path):
    """Differential capacitance and conductance at 10 GHz from the deck's sweep."""
    try:
        table = simulate.two_port(path, "driver")
    except simulate.SimulationError as error:
        raise ParasiticsError(str(error)) from None
    frequency = table["frequency"]
    if np.any(np.diff(frequency) <= 0) or not frequency[0] <= FREQUENCY <= frequency[-1]:
        raise ParasiticsError(f"{path}: the sweep does not rise through {FREQUENCY / 1e9:g} GHz")
    susceptance = float(np.interp(FREQUENCY, frequency, table["b"]))
    conductance = float(np.interp(FREQUENCY, frequency, table["g"]))
    if conductance <= 0:
        raise ParasiticsError(f"{path}: conductance {conductance} S at {FREQUENCY / 1e9:g} GHz is not positive")
    return {"c": susceptance / (2 * math.pi * FREQUENCY), "g": conductance}


def measure(netlist, corner, supply, folder):
    """The driver's input admittance at one corner, from sizing/driver_ac.sp."""
    folder = Path(folder)
    try:
        simulate.run("driver_ac.sp", folder, simulate.header(corner, supply, VTANK), {"driver.inc": netlist})
    except simulate.SimulationError as error:
        raise ParasiticsError(str(error)) from None
    return admittance(folder / "driver.txt")


def study(extracted, written, build, points=POINTS, workers=2):
    """Input admittance of the written block, the extraction and each variant at each point."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    netlist = Netlist(extracted)
    entries = variants(netlist)
    paths = {"written": Path(written)}
    for number, (name, changes) in enumerate(entries):
        path = build / f"variant_{number}.spice"
        path.write_text(netlist.text(**changes))
        paths[name] = path

    jobs = [(name, corner, supply) for name in paths for corner, supply in points]

    def job(entry):
        name, corner, supply = entry
        folder = build / f"{corner}_{list(paths).index(name)}"
        result = measure(paths[name], corner, supply, folder)
        print(f"driver_parasitics: {name} at {corner} done")
        return result

    results = dict(zip(jobs, simulate.pool_map(job, jobs, workers)))
    return netlist, [name for name in paths], results


def report(netlist, names, results, points=POINTS):
    """Lines of the study's report."""
    lines = ["driver_parasitics: wire resistance of each path (ohm)"]
    for row in series_resistances(netlist):
        text = ", ".join(f"{key} {amount:.3f}" for key, amount in row.items() if key != "side")
        lines.append(f"driver_parasitics: {row['side']}: {text}")
    sums = group_sums(netlist)
    lines.append("driver_parasitics: wire capacitance by group, both sides (fF): "
                 + ", ".join(f"{name} {amount * 1e15:.2f}" for name, amount in sums.items()))
    for corner, supply in points:
        vcc = simulate.CORNERS[corner]["vcc"]
        base = results[("extracted", corner, supply)]
        lines.append(f"driver_parasitics: {corner}, VCC {vcc} V, inputs at {VTANK} V, {FREQUENCY / 1e9:g} GHz")
        lines.append("driver_parasitics: | Netlist | C (fF) | R parallel (kohm) | G (uS) | "
                     "G the change removes (uS) | C the change removes (fF) |")
        for name in names:
            entry = results[(name, corner, supply)]
            removed_g = (base["g"] - entry["g"]) * 1e6
            removed_c = (base["c"] - entry["c"]) * 1e15
            lines.append(f"driver_parasitics: | {name} | {entry['c'] * 1e15:.2f} | {1 / entry['g'] / 1e3:.3f} | "
                         f"{entry['g'] * 1e6:.1f} | {removed_g:+.1f} | {removed_c:+.2f} |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Find where the extracted driver's input loss comes from")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted" / f"{CELL}.spice"))
    parser.add_argument("--written", default=str(ROOT / "build" / "spice" / f"{CELL}.spice"))
    parser.add_argument("--build", default=str(ROOT / "build" / "driver_parasitics"))
    options = parser.parse_args(arguments)
    try:
        if not Path(options.written).is_file():
            raise ParasiticsError(f"missing netlist {options.written}")
        simulate.kit()
        netlist, names, results = study(options.extracted, options.written, options.build)
        lines = report(netlist, names, results)
    except (ParasiticsError, simulate.SimulationError) as error:
        print(f"driver_parasitics: FAIL {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
