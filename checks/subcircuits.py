#!/usr/bin/env python3
# Subcircuit check of a netlist
import argparse
import sys
from pathlib import Path

PREFIX = "quelt_"


def logical_lines(text):
    """The netlist's lines with continuations joined and comments left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(text):
    """Each subcircuit's definitions count, its element count and each instance's subcircuit name."""
    defined = {}
    elements = {}
    used = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ValueError(f"subcircuit with no name: {line}")
            current = words[1].lower()
            defined[current] = defined.get(current, 0) + 1
            elements.setdefault(current, 0)
            continue
        if head == ".ends":
            current = None
            continue
        if current is not None and not head.startswith("."):
            elements[current] += 1
        if head.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise ValueError(f"instance with no subcircuit: {line}")
            used.append((words[0], names[-1].lower()))
    return defined, elements, used


def problems(text, top, expected=()):
    """Everything that keeps the netlist from being a self-contained schematic of top."""
    defined, elements, used = read(text)
    found = []
    for name in [top, *expected]:
        if name.lower() not in defined:
            found.append(f"no subcircuit {name}")
    for name, count in sorted(defined.items()):
        if count > 1:
            found.append(f"subcircuit {name} defined {count} times")
        if elements[name] == 0:
            found.append(f"subcircuit {name} holds no element")
    for instance, name in used:
        if name.startswith(PREFIX) and name not in defined:
            found.append(f"instance {instance} names {name}, which is not defined")
    return found, defined


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check that a netlist defines each of its own subcircuits once")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("top")
    parser.add_argument("--expect", nargs="*", default=[], help="subcircuits that must be defined")
    options = parser.parse_args(arguments)
    try:
        found, defined = problems(options.netlist.read_text(), options.top, options.expect)
    except (OSError, ValueError) as error:
        print(f"subcircuits: FAIL {options.netlist}: {error}")
        return 1
    for problem in found:
        print(f"subcircuits: FAIL {options.netlist}: {problem}")
    if found:
        return 1
    print(f"subcircuits: {options.netlist} defines {len(defined)} subcircuits once each: {' '.join(sorted(defined))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
