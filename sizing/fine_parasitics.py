# Fine array parasitics by net
import argparse
import sys
from collections import defaultdict
from pathlib import Path

PORTS = ("LP", "LN", "VTUNE", "VDD", "VSS")
GROUND = ("VSS", "VTUNE", "VDD", "ladder", "floating")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# Wire resistors stay below this, so a larger one is a tie that holds a floating net, not wiring
WIRE_LIMIT = 1e6


class ParasiticsError(RuntimeError):
    """A netlist that can't be read as an extracted fine array."""


def value(text, line):
    """A SPICE number with an optional scale suffix."""
    lowered = text.lower()
    for suffix in sorted(UNITS, key=len, reverse=True):
        if lowered.endswith(suffix):
            number, scale = lowered[:-len(suffix)], UNITS[suffix]
            break
    else:
        number, scale = lowered, 1.0
    try:
        return float(number) * scale
    except ValueError:
        raise ParasiticsError(f"unparsed value in '{line}'") from None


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
            amount = value(words[3], line)
            if kind == "C":
                capacitors.append((words[1], words[2], amount))
            elif amount <= WIRE_LIMIT:
                joins.append((words[1], words[2]))
        else:
            raise ParasiticsError(f"unparsed line '{line}'")
    return devices, joins, capacitors


class Nets:
    """Sub-nodes of the extraction joined into nets through their wire resistors."""

    def __init__(self, joins):
        self.parent = {}
        for first, second in joins:
            self.parent[self.find(first)] = self.find(second)

    def name(self, net):
        """A readable name of a net: its shortest labelled sub-node, without the position suffix."""
        members = [node for node in self.parent if self.find(node) == net]
        best = min(members, key=lambda node: (node.startswith("net_"), len(node), node))
        return best.split("__")[0]

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node


def port_of(node):
    """The port a sub-node belongs to by its label, or None."""
    if node == "0":
        return "VSS"
    for port in PORTS:
        if node == port or node.startswith(port + "__"):
            return port
    return None


def measure(path):
    """Capacitance of every gate node and of both tank nodes, summed by the net at the other end."""
    devices, joins, capacitors = read(path)
    nets = Nets(joins)
    for _, nodes in devices:
        for node in nodes:
            nets.find(node)
    for first, second, _ in capacitors:
        nets.find(first)
        nets.find(second)

    ports = {}
    for node in list(nets.parent):
        port = port_of(node)
        if port:
            ports[nets.find(node)] = port

    # Gates sit on each MIM's bottom plate, and their bias resistor names the tap
    gates = {}
    for model, nodes in devices:
        if model == "cap_cmim":
            side = ports.get(nets.find(nodes[0]))
            if side not in ("LP", "LN"):
                raise ParasiticsError(f"{path}: a MIM's top plate is on {nodes[0]}, not on LP or LN")
            gates[nets.find(nodes[1])] = {"side": side, "tap": "?"}
    if not gates:
        raise ParasiticsError(f"{path}: no MIM, so no gate node")
    ladder = set()
    for model, nodes in devices:
        if model != "rppd":
            continue
        ends = [nets.find(node) for node in nodes[:2]]
        for end, other in (ends, ends[::-1]):
            if end in gates:
                gates[end]["tap"] = ports.get(other, nets.name(other))
        ladder.update(end for end in ends if end not in gates and end not in ports)

    # Count nets that touch no device as ground, because the extraction ties each one to it
    touched = {nets.find(node) for _, nodes in devices for node in nodes}

    def kind(node):
        net = nets.find(node)
        if net in ports:
            return ports[net]
        if net in gates:
            return "gate"
        if net in ladder:
            return "ladder"
        return "floating" if net not in touched else "other"

    figures = {net: defaultdict(float) for net in gates}
    tanks = {"LP": defaultdict(float), "LN": defaultdict(float)}
    for first, second, amount in capacitors:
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


def summary(results):
    """Least and greatest capacitance to AC ground over the gate nodes."""
    values = [entry["ground"] for entry in results]
    return min(values), max(values)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sum the extracted capacitors of a fine array by net")
    parser.add_argument("netlist")
    options = parser.parse_args(arguments)
    try:
        results, tanks = measure(options.netlist)
    except ParasiticsError as error:
        print(f"fine_parasitics: FAIL {error}")
        return 1
    for entry in results:
        parts = ", ".join(f"{name} {amount * 1e15:.2f}" for name, amount in sorted(entry["parts"].items()))
        print(f"fine_parasitics: gate on {entry['side']}, tap {entry['tap']}: to AC ground "
              f"{entry['ground'] * 1e15:.2f} fF ({parts})")
    for name, parts in tanks.items():
        text = ", ".join(f"{other} {amount * 1e15:.2f}" for other, amount in sorted(parts.items()))
        print(f"fine_parasitics: tank node {name}: {text} fF")
    least, greatest = summary(results)
    print(f"fine_parasitics: {len(results)} gate nodes, {least * 1e15:.2f} to {greatest * 1e15:.2f} fF to AC ground")
    return 0


if __name__ == "__main__":
    sys.exit(main())
