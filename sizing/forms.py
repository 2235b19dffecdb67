# Netlist forms of the tank's MOS devices
import spice

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Kit's junction estimate for a device written with ng, in microns
END_DIFFUSION = 0.34
SHARED_DIFFUSION = 0.38
LEAST_FINGER = 0.15


class FormError(RuntimeError):
    """A netlist that can't be put into the asked form."""


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_words(line):
    """Instance name, nodes, model and parameters of an X line."""
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    model_index = first - 1
    if model_index < 1:
        raise FormError(f"no model in '{line.strip()}'")
    parameters = {}
    for word in words[model_index + 1:]:
        if "=" not in word:
            raise FormError(f"unparsed parameter '{word}' in '{line.strip()}'")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    return words[0], words[1:model_index], words[model_index], parameters


def join_words(name, nodes, model, parameters):
    return " ".join([name, *nodes, model, *(f"{key}={value}" for key, value in parameters.items())])


def is_mos(line):
    words = line.split()
    return bool(words) and words[0][0] in "Xx" and any(word in MOS_MODELS for word in words[1:])


def subcircuits(text):
    """The subcircuits of a netlist by name: their ports and body lines, in file order."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise FormError(f"subcircuit {words[1]} begins inside {current}")
            current = words[1]
            found[current] = {"ports": words[2:], "body": []}
        elif keyword == ".ends":
            if current is None:
                raise FormError("an .ends closes no subcircuit")
            current = None
        elif current is not None:
            found[current]["body"].append(line)
    if current is not None:
        raise FormError(f"subcircuit {current} has no .ends")
    if not found:
        raise FormError("the netlist holds no subcircuit")
    return found


def net_root(net):
    """The schematic net of an extracted piece (LP__label0xt3 is a piece of LP)."""
    return net.split("__", 1)[0]


def rf_rewrite(text, cell, live=None):
    """The netlist with rfmode=1 on the live MOS devices of a cell, and their count.

    With no live set every MOS device of the cell is rewritten. With a set of net names, only a
    device whose gate reaches one of those ports of the cell is rewritten, through any depth of
    subcircuits; a subcircuit used both ways is copied, so that the dead copies stay quasi-static.
    """
    circuits = subcircuits(text)
    if cell not in circuits:
        raise FormError(f"the netlist has no subcircuit {cell}")
    copies = {}
    written = []

    def rewrite(name, mapping):
        """Body of a subcircuit with its live devices rewritten, and their count."""
        body = []
        count = 0
        for line in circuits[name]["body"]:
            words = line.split()
            if not words or words[0][0] not in "Xx":
                body.append(line)
                continue
            instance, nodes, model, parameters = split_words(line)
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise FormError(f"MOS line with {len(nodes)} nodes: '{line.strip()}'")
                gate = mapping(nodes[1]) if mapping is not None else None
                if live is None or (gate is not None and net_root(gate) in live):
                    parameters["rfmode"] = "1"
                    count += 1
                    body.append(join_words(instance, nodes, model, parameters))
                else:
                    body.append(line)
            elif model in circuits:
                child = circuits[model]
                if len(child["ports"]) != len(nodes):
                    raise FormError(f"{instance} gives {len(nodes)} nodes to {model} of {len(child['ports'])} ports")
                inner = None
                if mapping is not None:
                    outer = {port: mapping(node) for port, node in zip(child["ports"], nodes)}
                    inner = outer.get
                child_body, child_count = rewrite(model, inner)
                if child_count:
                    key = (model, tuple(child_body))
                    if key not in copies:
                        copies[key] = f"{model}_rf{len(copies) + 1}"
                        written.append((copies[key], child["ports"], child_body))
                    body.append(join_words(instance, nodes, copies[key], parameters))
                    count += child_count
                else:
                    body.append(line)
            else:
                body.append(line)
        return body, count

    # Take an extracted piece of a port (LP__label0xt3) as the port itself
    ports = set(circuits[cell]["ports"])
    top_mapping = None if live is None else (lambda net: net_root(net) if net_root(net) in ports else None)
    body, count = rewrite(cell, top_mapping)
    if count == 0:
        raise FormError(f"no MOS device of {cell} is live, so nothing was written in the RF form")
    lines = [f"* {cell} with {count} MOS devices in the kit's RF form, written by sizing/forms.py"]
    for name, circuit in circuits.items():
        if name == cell:
            continue
        lines += [f".subckt {name} {' '.join(circuit['ports'])}", *circuit["body"], f".ends {name}"]
    for name, ports, child_body in written:
        lines += [f".subckt {name} {' '.join(ports)}", *child_body, f".ends {name}"]
    lines += [f".subckt {cell} {' '.join(circuits[cell]['ports'])}", *body, f".ends {cell}"]
    return "\n".join(lines) + "\n", count


def microns(value, unit="u"):
    """A length or area as ngspice reads it."""
    return f"{value:.6g}{unit}"


def length(value):
    """A length in metres from a netlist value such as 2.45u."""
    try:
        return spice.number(value)
    except ValueError:
        raise FormError(f"unparsed length '{value}'") from None


def kit_junctions(width, fingers):
    """Source and drain areas and perimeters that the kit computes for a device written with ng, in um and um^2."""
    finger = max(width / fingers, LEAST_FINGER)
    if fingers % 2:
        area = finger * (END_DIFFUSION + (fingers - 1) / 2 * SHARED_DIFFUSION)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END_DIFFUSION + (fingers - 1) / 2 * SHARED_DIFFUSION)
        return area, area, perimeter, perimeter
    source = finger * (2 * END_DIFFUSION + max(0, (fingers - 2) / 2) * SHARED_DIFFUSION)
    drain = finger * SHARED_DIFFUSION / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * END_DIFFUSION + max(fingers - 2, 0) / 2 * SHARED_DIFFUSION)
    drain_perimeter = (finger + SHARED_DIFFUSION) * fingers
    return source, drain, source_perimeter, drain_perimeter


def split_fingers(text):
    """The netlist with every MOS device written one instance a finger, as extraction writes it.

    Each finger becomes an instance with ng = 1 and pre_layout = 0, and shares the device's kit
    junction estimate equally, so that the two forms differ only where the model reads ng and
    pre_layout.
    """
    lines = []
    count = 0
    for line in logical_lines(text):
        if not is_mos(line):
            lines.append(line)
            continue
        instance, nodes, model, parameters = split_words(line)
        if any(key in parameters for key in ("as", "ad", "ps", "pd")):
            raise FormError(f"{instance} already states its junctions, so it is not in the written form")
        if "w" not in parameters or "l" not in parameters:
            raise FormError(f"{instance} has no w or l")
        fingers = int(parameters.get("ng", "1"))
        width = length(parameters["w"]) * 1e6
        source, drain, source_perimeter, drain_perimeter = kit_junctions(width, fingers)
        for finger in range(fingers):
            values = {key: value for key, value in parameters.items() if key not in ("w", "ng", "pre_layout")}
            values.update({"w": microns(width / fingers), "ng": "1", "pre_layout": "0",
                           "as": microns(source / fingers, "p"), "ad": microns(drain / fingers, "p"),
                           "ps": microns(source_perimeter / fingers), "pd": microns(drain_perimeter / fingers)})
            lines.append(join_words(f"{instance}_{finger + 1}", nodes, model, values))
            count += 1
    if count == 0:
        raise FormError("the netlist holds no MOS device to split")
    return "\n".join(lines) + "\n", count
