# Subcircuit against extraction
import re
import sys
from collections import Counter
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"unparsed number '{text}'")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def terminals(model):
    """Terminal roles of a device model, or None for a model the check does not know."""
    if model.startswith("sg13_") and model.endswith(("nmos", "pmos")):
        return ("channel", "gate", "channel", "bulk")
    if model.lower() == "npn13g2":
        return ("collector", "base", "emitter", "substrate")
    return {"cap_cmim": ("top", "bottom"), "rppd": ("end", "end", "body")}.get(model)


def read_subcircuits(path):
    """Ports and body lines of every subcircuit in a file; every line inside must parse."""
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    subcircuits = {}
    name = None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2:
            if name is not None:
                raise ValueError(f"{path}: subcircuit {words[1]} begins inside {name}")
            name = words[1]
            subcircuits[name] = (words[2:], [])
        elif name is None:
            continue
        elif head.startswith(".ends"):
            name = None
        elif head[0] == "x":
            subcircuits[name][1].append((line, words))
        elif head[0] in "rc" or head.startswith("."):
            continue
        else:
            raise ValueError(f"{path}: unparsed line '{line}'")
    if name is not None:
        raise ValueError(f"{path}: subcircuit {name} has no .ends")
    return subcircuits


def flatten(path, subcircuits, cell, nodes=None, prefix="", depth=0):
    """Devices of one subcircuit with the subcircuits of the same file expanded in place."""
    if depth > 10:
        raise ValueError(f"{path}: subcircuits nest deeper than 10 levels at {cell}")
    ports, body = subcircuits[cell]
    mapping = dict(zip(ports, nodes)) if nodes is not None else {}
    devices = []
    for line, words in body:
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1] if positional else ""
        pins = [mapping.get(node, prefix + node) for node in positional[:-1]]
        if model in subcircuits:
            if len(pins) != len(subcircuits[model][0]) or parameters:
                raise ValueError(f"{path}: unparsed instance line '{line}'")
            devices += flatten(path, subcircuits, model, pins, f"{prefix}{words[0]}/", depth + 1)
            continue
        roles = terminals(model)
        if roles is None or len(pins) != len(roles):
            raise ValueError(f"{path}: unparsed device line '{line}'")
        devices.append((model, pins, parameters))
    return devices


def read_subcircuit(path, cell):
    """Ports and flat devices of one subcircuit."""
    subcircuits = read_subcircuits(path)
    if cell not in subcircuits:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return subcircuits[cell][0], flatten(path, subcircuits, cell)


def is_dummy(nodes):
    return len(set(nodes)) == 1


def compared(roles):
    """Indices of the pins that the check compares.

    Magic alone finds one emitter in an npn13G2, on a net of its own, so emitters are left
    to the sign-off LVS, which mends them."""
    return [index for index, role in enumerate(roles) if role != "emitter"]


def net_classes(ports, netlists):
    """Class of every net in both netlists, refined from the port names by the devices around it.

    Ports keep their names. An internal net takes the class of the devices and classes it
    touches, counted once each, so one device of 12 fingers matches 12 extracted fingers."""
    classes = {}
    for side, devices in enumerate(netlists):
        for model, nodes, parameters in devices:
            for node in nodes:
                classes[(side, node)] = node if node in ports else "#"
    count = len(set(classes.values()))
    while True:
        touching = {net: set() for net in classes}
        for side, devices in enumerate(netlists):
            for model, nodes, parameters in devices:
                if is_dummy(nodes):
                    continue
                roles = terminals(model)
                pins = compared(roles)
                for index in pins:
                    others = tuple(sorted((roles[other], classes[(side, nodes[other])])
                                          for other in pins if other != index))
                    touching[(side, nodes[index])].add((model.lower(), roles[index], others))
        signatures = {net: (classes[net], tuple(sorted(touching[net]))) for net in classes}
        order = {signature: f"#{index}" for index, signature in enumerate(sorted(set(signatures.values())))}
        refined = {net: net[1] if net[1] in ports else order[signatures[net]] for net in classes}
        if len(set(refined.values())) == count:
            return refined
        classes = refined
        count = len(set(refined.values()))


def net_names(classes, schematic_devices):
    """Name each class after its schematic nets, so that problems read in schematic terms."""
    names = {}
    for model, nodes, parameters in schematic_devices:
        for node in nodes:
            names.setdefault(classes[(0, node)], set()).add(node)
    return {label: "/".join(sorted(nets)) for label, nets in names.items()}


def nanometres(parameters, key):
    return round(number(parameters.get(key, "0")) * 1e9)


def tally(devices, side, classes, names):
    """Fingers of each MOS class and count of each other device class; a device with all pins on one net is a dummy."""
    count = Counter()
    for model, nodes, parameters in devices:
        if is_dummy(nodes):
            continue
        net = [names.get(classes[(side, node)], f"internal {node}") for node in nodes]
        roles = terminals(model)
        if roles[0] == "channel":
            drain, gate, source, bulk = net
            key = (model, "mos", nanometres(parameters, "l"), tuple(sorted((drain, source))), gate, bulk)
            count[key] += int(number(parameters.get("ng", "1")))
        elif roles[0] == "collector":
            # Take the longer side as the emitter's length, because Magic exchanges le and we
            collector, base, emitter, substrate = net
            length = max(nanometres(parameters, "le"), nanometres(parameters, "we"))
            count[(model.lower(), "bipolar", length, collector, base, substrate)] += 1
        else:
            ends = tuple(sorted(node for node, role in zip(net, roles) if role == "end"))
            others = tuple(node for node, role in zip(net, roles) if role != "end")
            size = (nanometres(parameters, "w"), nanometres(parameters, "l"))
            count[(model, "device", size, ends + others)] += 1
    return count


def describe(key):
    if key[1] == "mos":
        model, kind, length, (first, second), gate, bulk = key
        return f"{model} L={length} nm between {first} and {second}, gate {gate}", "fingers"
    if key[1] == "bipolar":
        model, kind, length, collector, base, substrate = key
        return f"{model} LE={length} nm, collector {collector}, base {base}, substrate {substrate}", "devices"
    model, kind, (width, length), nodes = key
    return f"{model} W={width} nm L={length} nm on {' '.join(nodes)}", "devices"


def compare(schematic, extracted, cell):
    problems = []
    schematic_ports, schematic_devices = read_subcircuit(schematic, cell)
    extracted_ports, extracted_devices = read_subcircuit(extracted, cell)
    if sorted(schematic_ports) != sorted(extracted_ports):
        problems.append(f"ports {' '.join(schematic_ports)} in the subcircuit, "
                        f"{' '.join(extracted_ports)} in the layout")
    ports = set(schematic_ports) & set(extracted_ports)
    classes = net_classes(ports, [schematic_devices, extracted_devices])
    names = net_names(classes, schematic_devices)
    wanted = tally(schematic_devices, 0, classes, names)
    drawn = tally(extracted_devices, 1, classes, names)
    for key in sorted(set(wanted) | set(drawn), key=repr):
        if wanted[key] != drawn[key]:
            text, unit = describe(key)
            problems.append(f"{text}: {wanted[key]} {unit} in the subcircuit, {drawn[key]} in the layout")
    total = sum(value for key, value in wanted.items() if key[1] == "mos")
    bipolar = sum(value for key, value in wanted.items() if key[1] == "bipolar")
    return len(schematic_devices), total, bipolar, problems


def main(arguments):
    if len(arguments) != 3:
        print("netlist check: usage: netlist_check.py SCHEMATIC EXTRACTED CELL")
        return 2
    schematic, extracted, cell = arguments
    try:
        devices, total, bipolar, problems = compare(schematic, extracted, cell)
    except (OSError, ValueError) as error:
        print(f"netlist check: ERROR {cell}: {error}")
        return 2
    if bipolar:
        print(f"netlist check: {cell}: note: the emitter nets and emitter counts of {bipolar} npn13G2 are not compared, "
              "because Magic alone finds one emitter in each, unconnected; the sign-off LVS compares them")
    for problem in problems:
        print(f"netlist check: {cell}: {problem}")
    if problems:
        print(f"netlist check: FAIL {cell}")
        return 1
    print(f"netlist check: PASS {cell}: ports agree, {devices} devices with {total} fingers agree")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
