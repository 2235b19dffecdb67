# Unit and bank capacitance breakdown
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402

FREQUENCY = 10e9
UNITS = 7
POINTS = (("tt", 1.2), ("slow", 1.08))
TANK = ("lp", "ln")

# The MIMs are linear and the switch nodes sit at VB or VSS, so the tank's DC level moves no figure here
TANK_VOLTAGE = 0.6

# Parts of the off unit's switch-node capacitance, each measured by deleting it
NODE_PARTS = (
    ("switch", ("switch",)),
    ("pull-downs", ("pulldown",)),
    ("pull-up resistors and pass device", ("pullup",)),
    ("wiring, SP to SN", ("across",)),
    ("wiring, SP and SN to ground", ("node_ground",)),
)

# Views of the unit and the bank, each a set of deleted classes
UNIT_VIEWS = (
    ("extracted", ()),
    ("extracted, no switch-node wiring", ("across", "node_ground")),
    ("extracted, no wiring capacitance", ("across", "node_ground", "node_tank", "tank_across", "tank_ground",
                                          "other_wiring")),
)
BANK_VIEWS = (
    ("extracted", ()),
    ("no LP to LN wiring", ("tank_across",)),
    ("no tank wiring", ("tank_across", "tank_ground", "node_tank")),
    ("no tank or switch-node wiring", ("tank_across", "tank_ground", "node_tank", "across", "node_ground")),
    ("no wiring capacitance", ("tank_across", "tank_ground", "node_tank", "across", "node_ground", "other_wiring")),
)


class BreakdownError(RuntimeError):
    """A netlist or a result that the breakdown can't use."""


def base(node):
    """A net's name without the fragment that resistance extraction appends."""
    return node.split("__")[0].lower()


def parse_element(line, path, number):
    """One element line as its name, kind, nodes, model and the rest of its words."""
    words = line.split()
    name = words[0]
    letter = name[0].upper()
    if letter in "RC":
        if len(words) != 4:
            raise BreakdownError(f"{path}:{number}: unparsed {letter} line '{line.strip()}'")
        try:
            value = float(words[3])
        except ValueError:
            raise BreakdownError(f"{path}:{number}: unparsed value in '{line.strip()}'") from None
        if not math.isfinite(value) or value < 0:
            raise BreakdownError(f"{path}:{number}: value {words[3]} is not a size")
        kind = "capacitor" if letter == "C" else "resistor"
        return {"name": name, "kind": kind, "nodes": words[1:3], "model": "", "words": words}
    if letter == "X":
        positional = [word for word in words[1:] if "=" not in word]
        keywords = words[1 + len(positional):]
        if len(positional) < 2 or any("=" not in word for word in keywords):
            raise BreakdownError(f"{path}:{number}: unparsed instance '{line.strip()}'")
        return {"name": name, "kind": "device", "nodes": positional[:-1], "model": positional[-1].lower(),
                "words": words}
    raise BreakdownError(f"{path}:{number}: unparsed line '{line.strip()}'")


def read_netlist(path):
    """The one subcircuit of a written or extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise BreakdownError(f"missing netlist {path}")
    header = None
    elements = []
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise BreakdownError(f"{path}:{number}: a second subcircuit")
            if len(words) < 3:
                raise BreakdownError(f"{path}:{number}: a subcircuit without ports")
            header = {"name": words[1], "ports": words[2:]}
        elif keyword == ".ends":
            if header is None or ended:
                raise BreakdownError(f"{path}:{number}: .ends without its subcircuit")
            ended = True
        elif header is None or ended:
            raise BreakdownError(f"{path}:{number}: line outside the subcircuit '{line.strip()}'")
        else:
            elements.append(parse_element(line, path, number))
    if header is None or not ended:
        raise BreakdownError(f"{path}: no complete subcircuit")
    return {"name": header["name"], "ports": header["ports"], "elements": elements, "path": path}


def classify(netlist):
    """Class of every element, and the MIMs' bottom-plate nodes by tank port."""
    ports = {port.lower(): port for port in netlist["ports"]}
    if any(net not in ports for net in TANK):
        raise BreakdownError(f"{netlist['path']}: ports {netlist['ports']} lack LP or LN")

    # Switch nodes are the bottom plates of the MIMs on the tank
    bottoms = {}
    switch_nets = set()
    for element in netlist["elements"]:
        if element["model"] == "cap_cmim" and base(element["nodes"][0]) in TANK:
            top, bottom = element["nodes"][:2]
            if base(bottom) in TANK:
                raise BreakdownError(f"{netlist['path']}: {element['name']} joins the tank nodes directly")
            bottoms.setdefault(ports[base(top)], []).append(bottom)
            switch_nets.add(base(bottom))
    if set(bottoms) != {ports[net] for net in TANK}:
        raise BreakdownError(f"{netlist['path']}: needs a MIM from each tank node to a switch node")

    # Pull-up heads are the far ends of the resistors on the switch nodes
    heads = set()
    for element in netlist["elements"]:
        if element["model"] == "rppd" and any(base(node) in switch_nets for node in element["nodes"][:2]):
            heads |= {base(node) for node in element["nodes"][:2]} - switch_nets

    classes = {}
    for element in netlist["elements"]:
        nets = [base(node) for node in element["nodes"]]
        on_nodes = [net in switch_nets for net in nets[:2]]
        on_tank = [net in TANK for net in nets[:2]]
        model = element["model"]
        if element["kind"] == "resistor":
            kind = "wire_resistance"
        elif element["kind"] == "capacitor":
            if all(on_nodes):
                kind = "across"
            elif any(on_nodes) and any(on_tank):
                kind = "node_tank"
            elif any(on_nodes):
                kind = "node_ground"
            elif all(on_tank):
                kind = "tank_across"
            elif any(on_tank):
                kind = "tank_ground"
            else:
                kind = "other_wiring"
        elif model == "cap_cmim" and nets[0] in TANK:
            kind = "mim"
        elif model.endswith("nmos") and nets[0] in switch_nets and nets[2] in switch_nets:
            kind = "switch"
        elif model.endswith("nmos") and (nets[0] in switch_nets or nets[2] in switch_nets):
            kind = "pulldown"
        elif model == "rppd" and any(on_nodes):
            kind = "pullup"
        elif model.endswith("pmos") and (nets[0] in heads or nets[2] in heads):
            kind = "pullup"
        else:
            kind = "device"
        classes[element["name"]] = kind
    return classes, bottoms


def write_netlist(netlist, path, drop=(), rename=None, remove=()):
    """A copy of the netlist without the dropped classes, and with nodes renamed."""
    classes, _ = classify(netlist)
    rename = rename or {}
    lines = [f"* {netlist['name']} from {netlist['path']}, written by sizing/unit_breakdown.py",
             f".subckt {netlist['name']} {' '.join(netlist['ports'])}"]
    for element in netlist["elements"]:
        if classes[element["name"]] in drop or element["name"] in remove:
            continue
        nodes = [rename.get(node, node) for node in element["nodes"]]
        words = [element["words"][0], *nodes, *element["words"][1 + len(nodes):]]
        lines.append(" ".join(words))
    lines.append(f".ends {netlist['name']}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_nodes(netlist, path, drop=()):
    """A copy of the unit whose tank ports drive its switch nodes, MIMs and tank wiring removed."""
    classes, bottoms = classify(netlist)
    if any(len(nodes) != 1 for nodes in bottoms.values()):
        raise BreakdownError(f"{netlist['path']}: driving the switch nodes needs one MIM a tank node")
    touching = {element["name"] for element in netlist["elements"]
                if classes[element["name"]] == "mim" or any(base(node) in TANK for node in element["nodes"])}
    rename = {nodes[0]: port for port, nodes in bottoms.items()}
    return write_netlist(netlist, path, drop, rename, touching)


def capacitance(table):
    """Capacitance and Q of one sweep at 10 GHz."""
    frequency = table["frequency"]
    if not frequency[0] <= FREQUENCY <= frequency[-1]:
        raise BreakdownError(f"the sweep of {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses 10 GHz")
    index = min(range(len(frequency)), key=lambda number: abs(frequency[number] - FREQUENCY))
    if abs(frequency[index] - FREQUENCY) > 1e6:
        raise BreakdownError("the sweep has no point at 10 GHz")
    g = float(table["g"][index])
    b = float(table["b"][index])
    if b <= 0 or g < -1e-6 * b:
        raise BreakdownError(f"admittance {g:.3g} + j{b:.3g} S is not a lossy capacitor")
    return b / (2 * math.pi * FREQUENCY), (b / g if g > 0 else math.inf)


def unit_figures(path):
    """C_on, C_off, m and Q_on of the unit deck's output."""
    states = simulate.unit_admittance(path)
    c_on, q_on = capacitance(states["on"])
    c_off, _ = capacitance(states["off"])
    return {"c_on": c_on, "c_off": c_off, "m": c_on / c_off, "q_on": q_on}


def bank_figures(path):
    """Capacitance and Q of the bank deck's output at codes 0 and 7."""
    codes = simulate.bank_admittance(path)
    c_low, q_low = capacitance(codes[0])
    c_high, q_high = capacitance(codes[7])
    return {"c_low": c_low, "c_high": c_high, "m": c_high / c_low, "q_low": q_low, "q_high": q_high}


def node_capacitance(path):
    """Differential capacitance between the driven switch nodes."""
    tables = simulate.read_table(path, ["g", "b"])
    if len(tables) != 1:
        raise BreakdownError(f"{path}: {len(tables)} sweeps, expected one")
    return capacitance(tables[0])[0]


def split(total, without):
    """Each part as the total less the total without it, and what the parts leave."""
    parts = {name: total - value for name, value in without.items()}
    return parts, total - sum(parts.values())


def table(headers, rows):
    """A plain text table with aligned columns."""
    widths = [max(len(str(item)) for item in column) for column in zip(headers, *rows)]
    line = "  ".join("-" * width for width in widths)
    text = ["  ".join(str(item).ljust(width) for item, width in zip(headers, widths)), line]
    text += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    return "\n".join(text)


def femto(value):
    return f"{value * 1e15:.2f}"


class Runner:
    """Runs the decks in a build folder, one folder a run."""

    def __init__(self, build):
        self.build = Path(build)

    def folder(self, point, name):
        corner, supply = point
        return self.build / f"{corner}_{supply}" / name.replace(", ", "_").replace(" ", "_")

    def header(self, point):
        corner, supply = point
        return simulate.header(corner, supply, TANK_VOLTAGE)

    def unit(self, point, name, source):
        folder = self.folder(point, f"unit_{name}")
        simulate.run("unit_ac.sp", folder, self.header(point), {"unit.inc": source})
        print(f"breakdown: unit ({name}) at {point[0]}, {point[1]} V done")
        return unit_figures(folder / "unit.txt")

    def nodes(self, point, name, source):
        folder = self.folder(point, f"nodes_{name}")
        simulate.run("unit_breakdown.sp", folder, self.header(point), {"unit.inc": source})
        print(f"breakdown: switch nodes ({name}) at {point[0]}, {point[1]} V done")
        return node_capacitance(folder / "nodes.txt")

    def bank(self, point, name, source):
        folder = self.folder(point, f"bank_{name}")
        simulate.run("bank_ac.sp", folder, self.header(point), {"bank.inc": source})
        print(f"breakdown: bank ({name}) at {point[0]}, {point[1]} V done")
        return bank_figures(folder / "bank.txt")


def unit_breakdown(runner, point, unit, written=None):
    """Unit figures by view, and the off unit's switch-node capacitance by part."""
    netlists = runner.build / "netlists"
    rows = []
    views = {}
    if written is not None:
        views["written"] = runner.unit(point, "written", written["path"])
    for name, drop in UNIT_VIEWS:
        source = write_netlist(unit, netlists / f"unit_{name.replace(', ', '_').replace(' ', '_')}.spice", drop)
        views[name] = runner.unit(point, name, source)
    for name, figures in views.items():
        rows.append([name, femto(figures["c_on"]), femto(figures["c_off"]), f"{figures['m']:.2f}",
                     f"{figures['q_on']:.1f}"])

    # Drive the switch nodes and delete one part at a time
    total = runner.nodes(point, "all", write_nodes(unit, netlists / "nodes_all.spice"))
    without = {}
    for name, drop in NODE_PARTS:
        source = write_nodes(unit, netlists / f"nodes_{drop[0]}.spice", drop)
        without[name] = runner.nodes(point, f"no_{drop[0]}", source)
    parts, rest = split(total, without)
    written_total = None
    if written is not None:
        written_total = runner.nodes(point, "written", write_nodes(written, netlists / "nodes_written.spice"))
    return {"views": views, "rows": rows, "total": total, "parts": parts, "rest": rest, "written": written_total}


def bank_breakdown(runner, point, bank, unit_views):
    """Bank figures by view, and the bank's wiring at codes 0 and 7 against seven units."""
    netlists = runner.build / "netlists"
    views = {}
    for name, drop in BANK_VIEWS:
        source = write_netlist(bank, netlists / f"bank_{name.replace(' ', '_')}.spice", drop)
        views[name] = runner.bank(point, name, source)
    names = [name for name, _ in BANK_VIEWS]
    labels = ["LP to LN wiring", "tank wiring to ground and to switch nodes", "switch-node wiring", "other wiring"]
    parts = []
    for label, (upper, lower) in zip(labels, zip(names, names[1:])):
        parts.append([label, views[upper]["c_low"] - views[lower]["c_low"],
                      views[upper]["c_high"] - views[lower]["c_high"]])
    devices = views[names[-1]]
    parts.append(["devices", devices["c_low"], devices["c_high"]])
    unit = unit_views["extracted"]
    bare = unit_views["extracted, no wiring capacitance"]
    reference = [["7 extracted units", UNITS * unit["c_off"], UNITS * unit["c_on"]],
                 ["7 units, devices only", UNITS * bare["c_off"], UNITS * bare["c_on"]]]
    full = views["extracted"]
    excess = ["bank less 7 extracted units", full["c_low"] - UNITS * unit["c_off"],
              full["c_high"] - UNITS * unit["c_on"]]
    return {"views": views, "parts": parts, "reference": reference, "excess": excess}


def report(point, unit_result, bank_result=None):
    """Print the tables of one point."""
    name = f"{point[0]} {point[1]:.2f} V"
    print(f"\nUnit at 10 GHz, {name}")
    print(table(["View", "C_on (fF)", "C_off (fF)", "m", "Q_on"], unit_result["rows"]))
    total = unit_result["total"]
    print(f"\nOff unit's capacitance between its driven switch nodes, C_x = C_SP-SN + C_ground / 2, {name}")
    rows = [[part, femto(value), f"{100 * value / total:.0f}"] for part, value in unit_result["parts"].items()]
    rows.append(["interaction of the parts", femto(unit_result["rest"]), f"{100 * unit_result['rest'] / total:.0f}"])
    rows.append(["total, extracted", femto(total), "100"])
    if unit_result["written"] is not None:
        rows.append(["total, written subcircuit", femto(unit_result["written"]), ""])
    print(table(["Part", "C_x (fF)", "Share (%)"], rows))
    if bank_result is None:
        return
    print(f"\nBank at 10 GHz, {name}")
    print(table(["View", "C code 0 (fF)", "C code 7 (fF)", "m", "Q code 0", "Q code 7"],
                [[view, femto(values["c_low"]), femto(values["c_high"]), f"{values['m']:.2f}",
                  f"{values['q_low']:.1f}", f"{values['q_high']:.1f}"]
                 for view, values in bank_result["views"].items()]))
    print(f"\nBank capacitance by part, {name}")
    rows = [[label, femto(low), femto(high)]
            for label, low, high in [*bank_result["parts"], *bank_result["reference"], bank_result["excess"]]]
    print(table(["Part", "Code 0 (fF)", "Code 7 (fF)"], rows))


def parse_point(text):
    corner, _, supply = text.partition(":")
    try:
        return corner, float(supply)
    except ValueError:
        raise argparse.ArgumentTypeError(f"point '{text}' is not CORNER:SUPPLY") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Split the unit's and the bank's capacitance into parts")
    parser.add_argument("--unit", required=True, help="extracted quelt_capunit netlist")
    parser.add_argument("--written", help="written quelt_capunit subcircuit")
    parser.add_argument("--bank", help="extracted quelt_capbank3 netlist")
    parser.add_argument("--build", default="build/breakdown")
    parser.add_argument("--point", type=parse_point, action="append",
                        help="corner and supply, for example tt:1.2 (default tt:1.2 and slow:1.08)")
    options = parser.parse_args(arguments)
    unit = read_netlist(options.unit)
    written = read_netlist(options.written) if options.written else None
    bank = read_netlist(options.bank) if options.bank else None
    for netlist in filter(None, (unit, written, bank)):
        classify(netlist)
    runner = Runner(options.build)
    for point in options.point or POINTS:
        unit_result = unit_breakdown(runner, point, unit, written)
        bank_result = bank_breakdown(runner, point, bank, unit_result["views"]) if bank else None
        report(point, unit_result, bank_result)
    return 0


def run_main():
    """Print a failure line for an error that stops the breakdown."""
    try:
        return main()
    except (simulate.SimulationError, BreakdownError) as error:
        print(f"breakdown: FAIL {error}")
        return 1


if __name__ == "__main__":
    sys.exit(run_main())
