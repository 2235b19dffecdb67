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


def read_subcircuit(path, cell):
    """Ports and MOS devices of one subcircuit; every line inside must parse."""
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports = None
    devices = []
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2 and words[1] == cell:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if head.startswith(".ends"):
            return ports, devices
        if head[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) != 5 or not positional[4].startswith("sg13_"):
                raise ValueError(f"{path}: unparsed device line '{line}'")
            devices.append((positional[4], positional[:4], parameters))
        elif head[0] in "rc" or head.startswith(".") and head != ".ends":
            continue
        else:
            raise ValueError(f"{path}: unparsed line '{line}'")
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    raise ValueError(f"{path}: subcircuit {cell} has no .ends")


def fingers(devices):
    """Fingers of each device class; a device with all pins on one net is a dummy."""
    count = Counter()
    for model, (drain, gate, source, bulk), parameters in devices:
        if len({drain, gate, source, bulk}) == 1:
            continue
        length = round(number(parameters.get("l", "0")) * 1e9)
        key = (model, length, tuple(sorted((drain, source))), gate, bulk)
        count[key] += int(number(parameters.get("ng", "1")))
    return count


def compare(schematic, extracted, cell):
    problems = []
    schematic_ports, schematic_devices = read_subcircuit(schematic, cell)
    extracted_ports, extracted_devices = read_subcircuit(extracted, cell)
    if sorted(schematic_ports) != sorted(extracted_ports):
        problems.append(f"ports {' '.join(schematic_ports)} in the subcircuit, "
                        f"{' '.join(extracted_ports)} in the layout")
    wanted = fingers(schematic_devices)
    drawn = fingers(extracted_devices)
    for key in sorted(set(wanted) | set(drawn)):
        if wanted[key] != drawn[key]:
            model, length, (first, second), gate, bulk = key
            problems.append(f"{model} L={length} nm between {first} and {second}, gate {gate}: "
                            f"{wanted[key]} fingers in the subcircuit, {drawn[key]} in the layout")
    return len(schematic_devices), sum(wanted.values()), problems


def main(arguments):
    if len(arguments) != 3:
        print("netlist check: usage: netlist_check.py SCHEMATIC EXTRACTED CELL")
        return 2
    schematic, extracted, cell = arguments
    try:
        devices, total, problems = compare(schematic, extracted, cell)
    except (OSError, ValueError) as error:
        print(f"netlist check: ERROR {cell}: {error}")
        return 2
    for problem in problems:
        print(f"netlist check: {cell}: {problem}")
    if problems:
        print(f"netlist check: FAIL {cell}")
        return 1
    print(f"netlist check: PASS {cell}: ports agree, {devices} devices with {total} fingers agree")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
