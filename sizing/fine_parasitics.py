# Fine array parasitics by net, part and piece
import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import simulate  # noqa: E402
import spice  # noqa: E402
import tank  # noqa: E402

PORTS = ("LP", "LN", "VTUNE", "VDD", "VSS")
TANKS = ("LP", "LN")
GROUND = ("VSS", "VTUNE", "VDD", "ladder", "floating")

# Wire resistors stay below this, so a larger one is a tie that holds a floating net, not wiring
WIRE_LIMIT = 1e6

# Groups of wire capacitors, and the copies of the extraction that the split simulates
GROUPS = ("gate to AC ground", "gate to gate, same side", "gate to gate, other side", "gate to tank",
          "tank to AC ground", "LP to LN", "other")
VARIANTS = {
    "gate to AC ground": {"drop": {"gate to AC ground"}},
    "gate to gate, same side": {"drop": {"gate to gate, same side"}},
    "gate to gate, other side": {"drop": {"gate to gate, other side"}},
    "gate to tank": {"drop": {"gate to tank"}},
    "tank to AC ground": {"drop": {"tank to AC ground"}},
    "LP to LN": {"drop": {"LP to LN"}},
    "all wire capacitance": {"drop": set(GROUPS)},
    "all wire resistance": {"short": True},
    "all wiring": {"drop": set(GROUPS), "short": True},
}
SPLIT_POINTS = (("tt", 1.2), ("slow", 1.08), ("fast", 1.2))
TANK_LEVEL = 0.575
SHORT = 1e-3

# Pieces of the split layout: gp1_plate_1 is a piece of the gate of the lowest LP element
GATE_PIECE = re.compile(r"^(g[pn])([0-9]+)_([a-z0-9_]+?)_[0-9]+$")
TANK_PIECE = re.compile(r"^(LP|LN)_([a-z0-9_]+?)_[0-9]+$")


class ParasiticsError(RuntimeError):
    """A netlist that can't be read as an extracted fine array."""


def read(path):
    """Devices, wire joins and capacitors of one extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"missing netlist {path}")
    devices, joins, capacitors = [], [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 3:
                raise ParasiticsError(f"unparsed device line '{line}'")
            devices.append((nodes[-1], nodes[:-1]))
        elif kind in "RC" and len(words) == 4:
            amount = spice.value(words[3], line, ParasiticsError)
            if kind == "C":
                capacitors.append((words[1], words[2], amount))
            elif amount <= WIRE_LIMIT:
                joins.append((words[1], words[2]))
        else:
            raise ParasiticsError(f"unparsed line '{line}'")
    return devices, joins, capacitors


class Nets(spice.Nodes):
    """Sub-nodes of the extraction joined into nets through their wire resistors."""

    def __init__(self, joins):
        super().__init__(keep=lambda node: 0)
        for first, second in joins:
            self.join(second, first)

    def name(self, net):
        """A readable name of a net: its shortest labelled sub-node, without the position suffix."""
        members = [node for node in self.parent if self.find(node) == net]
        best = min(members, key=lambda node: (node.startswith("net_"), len(node), node))
        return best.split("__")[0]


def port_of(node):
    """The port a sub-node belongs to by its label, or None."""
    if node == "0":
        return "VSS"
    for port in PORTS:
        if node == port or node.startswith(port + "__"):
            return port
    return None


class Extraction:
    """The nets of an extracted fine array: ports, gate nodes, ladder nets and what each capacitor joins."""

    def __init__(self, path):
        self.path = path
        self.devices, joins, self.capacitors = read(path)
        nets = self.nets = Nets(joins)
        for _, nodes in self.devices:
            for node in nodes:
                nets.find(node)
        for first, second, _ in self.capacitors:
            nets.find(first)
            nets.find(second)

        self.ports = {}
        for node in list(nets.parent):
            port = port_of(node)
            if port:
                self.ports[nets.find(node)] = port

        # Gates sit on each MIM's bottom plate, and their bias resistor names the tap
        gates = self.gates = {}
        for model, nodes in self.devices:
            if model == "cap_cmim":
                side = self.ports.get(nets.find(nodes[0]))
                if side not in ("LP", "LN"):
                    raise ParasiticsError(f"{path}: a MIM's top plate is on {nodes[0]}, not on LP or LN")
                gates[nets.find(nodes[1])] = {"side": side, "tap": "?"}
        if not gates:
            raise ParasiticsError(f"{path}: no MIM, so no gate node")
        self.ladder = set()
        for model, nodes in self.devices:
            if model != "rppd":
                continue
            ends = [nets.find(node) for node in nodes[:2]]
            for end, other in (ends, ends[::-1]):
                if end in gates:
                    gates[end]["tap"] = self.ports.get(other, nets.name(other))
            self.ladder.update(end for end in ends if end not in gates and end not in self.ports)

        # Count nets that touch no device as ground, because the extraction ties each one to it
        self.touched = {nets.find(node) for _, nodes in self.devices for node in nodes}

    def kind(self, node):
        net = self.nets.find(node)
        if net in self.ports:
            return self.ports[net]
        if net in self.gates:
            return "gate"
        if net in self.ladder:
            return "ladder"
        return "floating" if net not in self.touched else "other"

    def group(self, first, second):
        """The group of GROUPS that a capacitor between two sub-nodes belongs to."""
        kinds = sorted((self.kind(first), self.kind(second)))
        tanks = [name for name in kinds if name in ("LP", "LN")]
        if self.nets.find(first) == self.nets.find(second):
            return "other"
        if kinds == ["gate", "gate"]:
            same = self.gates[self.nets.find(first)]["side"] == self.gates[self.nets.find(second)]["side"]
            return "gate to gate, same side" if same else "gate to gate, other side"
        if "gate" in kinds:
            return "gate to tank" if tanks else ("gate to AC ground" if set(kinds) & set(GROUND) else "other")
        if tanks == ["LN", "LP"]:
            return "LP to LN"
        if tanks:
            return "tank to AC ground" if set(kinds) & set(GROUND) else "other"
        return "other"


def measure(path):
    """Capacitance of every gate node and of both tank nodes, summed by the net at the other end."""
    extraction = Extraction(path)
    nets, gates, kind = extraction.nets, extraction.gates, extraction.kind
    figures = {net: defaultdict(float) for net in gates}
    tanks = {"LP": defaultdict(float), "LN": defaultdict(float)}
    for first, second, amount in extraction.capacitors:
        for here, there in ((first, second), (second, first)):
            net, other = nets.find(here), nets.find(there)
            if net == other:
                continue
            if net in gates:
                label = kind(there)
                if label == "gate":
                    label = "gate, same side" if gates[other]["side"] == gates[net]["side"] else "gate, other side"
                elif label in ("LP", "LN"):
                    label = "own tank node" if label == gates[net]["side"] else "other tank node"
                figures[net][label] += amount
            elif kind(here) in tanks:
                label = kind(there)
                if label == "gate":
                    label = "gate, " + gates[other]["side"]
                tanks[kind(here)][label] += amount
    results = []
    for net, entry in gates.items():
        parts = dict(figures[net])
        results.append({"net": net, "side": entry["side"], "tap": entry["tap"],
                        "ground": sum(parts.get(name, 0.0) for name in GROUND), "parts": parts})
    results.sort(key=lambda entry: (entry["side"], entry["tap"], entry["net"]))
    return results, {name: dict(parts) for name, parts in tanks.items()}


def group_totals(path):
    """Wire capacitance of each group, summed over the cell."""
    extraction = Extraction(path)
    totals = {name: 0.0 for name in GROUPS}
    for first, second, amount in extraction.capacitors:
        totals[extraction.group(first, second)] += amount
    return totals


def variant(path, drop=(), short=False):
    """The extraction's text without the capacitors of some groups, and with its wire resistors shorted if asked."""
    for name in drop:
        if name not in GROUPS:
            raise ParasiticsError(f"unknown capacitor group '{name}'")
    extraction = Extraction(path)
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        kind = words[0][0].upper() if words and not words[0].startswith(("*", ".")) else ""
        if kind == "C" and extraction.group(words[1], words[2]) in drop:
            continue
        if kind == "R" and short and spice.value(words[3], line, ParasiticsError) <= WIRE_LIMIT:
            line = f"{words[0]} {words[1]} {words[2]} {SHORT:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def file_name(name):
    """A name of a part as a file name."""
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def sweep_figures(folder, source, point, vtank):
    """C_max, C_min and their range of one netlist at 10 GHz."""
    corner, supply = point
    simulate.run("finecap_cv.sp", folder, simulate.header(corner, supply, vtank), {"finecap.inc": source})
    result = tank.fine_figures(simulate.fine_admittance(Path(folder) / "fine.txt"))
    return {"c_max": result["c_max"], "c_min": result["c_min"], "range": result["step"]}


def split(written, extracted, build, points=SPLIT_POINTS, vtank=TANK_LEVEL, workers=2):
    """Figures of the written cell, the extraction and each variant of it, at each point."""
    build = Path(build)
    sources = {"written": Path(written), "extracted": Path(extracted)}
    for source in sources.values():
        if not source.is_file():
            raise ParasiticsError(f"missing netlist {source}")
    folder = build / "variants"
    folder.mkdir(parents=True, exist_ok=True)
    for name, options in VARIANTS.items():
        path = folder / f"{file_name(name)}.spice"
        path.write_text(variant(extracted, **options))
        sources[name] = path
    jobs = [(point, name) for point in points for name in sources]

    def job(entry):
        (corner, supply), name = entry
        result = sweep_figures(build / f"{corner}_{supply}" / file_name(name), sources[name], entry[0], vtank)
        print(f"fine_parasitics: {name} at {corner}, {supply} V done")
        return result

    print(f"fine_parasitics: {len(jobs)} runs of the written cell, the extraction and {len(VARIANTS)} copies")
    return dict(zip(jobs, simulate.pool_map(job, jobs, workers)))


def shares(results, points=SPLIT_POINTS):
    """What each part adds at each point: the extraction less the copy without it, and the extraction less written."""
    rows = []
    for point in points:
        whole = results[(point, "extracted")]
        for name in (*VARIANTS, "written"):
            other = results[(point, name)]
            label = "extraction less written" if name == "written" else name
            rows.append({"point": point, "part": label,
                         **{key: whole[key] - other[key] for key in ("c_max", "c_min", "range")}})
    return rows


def summary(results):
    """Least and greatest capacitance to AC ground over the gate nodes."""
    values = [entry["ground"] for entry in results]
    return min(values), max(values)


def piece_of(node):
    """Net, side and kind of a node of the split extraction; an unlabelled node is a ladder net."""
    match = GATE_PIECE.match(node)
    if match:
        return match.group(1) + match.group(2), "LP" if match.group(1) == "gp" else "LN", match.group(3)
    match = TANK_PIECE.match(node)
    if match:
        return match.group(1), match.group(1), match.group(2)
    for port in ("VSS", "VTUNE", "VDD"):
        if node == port or node.startswith(port + "_"):
            return port, "", ""
    if node in ("0", "sub"):
        return "VSS", "", ""
    return "ladder", "", ""


def piece_sums(text, name="split netlist"):
    """Capacitance of each gate and tank piece by what lies at the other end, per gate node and per tank node.

    Magic marks a capacitor of a node with no device as floating in a comment, which is dropped here.
    """
    sums = {"gate": defaultdict(lambda: defaultdict(float)), "tank": defaultdict(lambda: defaultdict(float))}
    gates = set()
    count = 0
    for line in text.splitlines():
        words = line.split("**")[0].split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) != 4:
            raise ParasiticsError(f"{name}: unparsed capacitor '{line}'")
        amount = spice.value(words[3], line, ParasiticsError)
        count += 1
        ends = [piece_of(node) for node in words[1:3]]
        for here, there in (ends, ends[::-1]):
            net, side, kind = here
            if not kind or net == there[0]:
                continue
            other_net, other_side, other_kind = there
            if net in TANKS:
                if not other_kind:
                    label = other_net
                elif other_net in TANKS:
                    label = "other tank node"
                else:
                    label = "own gates" if other_side == side else "other gates"
                sums["tank"][kind][label] += amount
                continue
            gates.add(net)
            if not other_kind:
                label = other_net
            elif other_net in TANKS:
                label = "own tank node" if other_net == side else "other tank node"
            else:
                label = "gate, same side" if other_side == side else "gate, other side"
            sums["gate"][kind][label] += amount
    if not count:
        raise ParasiticsError(f"{name}: no capacitor")
    if not gates:
        raise ParasiticsError(f"{name}: no gate piece")
    result = {"gates": len(gates), "gate": {}, "tank": {}}
    for group, scale in (("gate", len(gates)), ("tank", len(TANKS))):
        for kind, parts in sums[group].items():
            result[group][kind] = {label: amount / scale for label, amount in parts.items()}
    return result


def pieces(gds, build):
    """Cut the layout into labelled pieces of the gate and tank nets, extract it with Magic and sum it by piece."""
    gds = Path(gds)
    if not gds.is_file():
        raise ParasiticsError(f"missing layout {gds}")
    klayout = os.environ.get("PYTHON_EXE", "")
    if not klayout:
        raise ParasiticsError("PYTHON_EXE must name KLayout's Python")
    rc = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise ParasiticsError(f"no Magic setup at {rc}")
    folder = Path(build) / "pieces"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cell = "split"
    sizing = Path(__file__).resolve().parent
    result = subprocess.run([klayout, str(sizing / "fine_split.py"), str(gds), str(folder / f"{cell}.gds")],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout.strip()[:400])
    if result.returncode != 0:
        raise ParasiticsError(f"fine_split.py failed: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    environment = dict(os.environ, QUELT_GDS=f"{cell}.gds", QUELT_CELL=cell)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(sizing / "split_extract.tcl")],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=600)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    netlist = folder / f"{cell}.spice"
    if not netlist.is_file() or "exttospice finished" not in result.stdout + result.stderr:
        raise ParasiticsError(f"Magic wrote no split extraction, see {folder / 'magic.log'}")
    return piece_sums(netlist.read_text(), str(netlist))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sum the extracted capacitors of a fine array by net")
    parser.add_argument("netlist")
    parser.add_argument("--written", help="the written subcircuit, to simulate the split by part")
    parser.add_argument("--gds", help="the cell's layout, to split the capacitance by piece")
    parser.add_argument("--build", help="folder of the split's runs")
    options = parser.parse_args(arguments)
    if (options.written or options.gds) and not options.build:
        print("fine_parasitics: FAIL --written and --gds need --build")
        return 1
    try:
        results, tanks = measure(options.netlist)
        totals = group_totals(options.netlist)
        runs = split(options.written, options.netlist, options.build) if options.written else None
        split_pieces = pieces(options.gds, options.build) if options.gds else None
    except (ParasiticsError, simulate.SimulationError, tank.BudgetError) as error:
        print(f"fine_parasitics: FAIL {error}")
        return 1
    for entry in results:
        parts = ", ".join(f"{name} {amount * 1e15:.2f}" for name, amount in sorted(entry["parts"].items()))
        print(f"fine_parasitics: gate on {entry['side']}, tap {entry['tap']}: to AC ground "
              f"{entry['ground'] * 1e15:.2f} fF ({parts})")
    for name, parts in tanks.items():
        text = ", ".join(f"{other} {amount * 1e15:.2f}" for other, amount in sorted(parts.items()))
        print(f"fine_parasitics: tank node {name}: {text} fF")
    for name, amount in totals.items():
        print(f"fine_parasitics: wire capacitance {name}: {amount * 1e15:.2f} fF")
    least, greatest = summary(results)
    print(f"fine_parasitics: {len(results)} gate nodes, {least * 1e15:.2f} to {greatest * 1e15:.2f} fF to AC ground")
    if split_pieces is not None:
        for group, per in (("gate", "a gate node"), ("tank", "a tank node")):
            for kind, parts in sorted(split_pieces[group].items()):
                text = ", ".join(f"{label} {amount * 1e15:.3f}" for label, amount in sorted(parts.items()))
                print(f"fine_parasitics: piece {group} {kind.replace('_', ' ')}, {per}: {text} fF")
    if runs is None:
        return 0
    for (corner, supply), name in runs:
        entry = runs[((corner, supply), name)]
        print(f"fine_parasitics: {corner} {supply} V, {name}: C_max {entry['c_max'] * 1e15:.2f} fF, "
              f"C_min {entry['c_min'] * 1e15:.2f} fF, range {entry['range'] * 1e15:.2f} fF")
    for row in shares(runs):
        corner, supply = row["point"]
        print(f"fine_parasitics: {corner} {supply} V, {row['part']} adds C_max {row['c_max'] * 1e15:+.2f} fF, "
              f"C_min {row['c_min'] * 1e15:+.2f} fF, range {row['range'] * 1e15:+.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
