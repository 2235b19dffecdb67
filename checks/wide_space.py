# Wide-line metal space check
import json
import os
import sys

import klayout.db as db

from ring_check import read_top

# Rules as the kit's rule table names their space, width and run
RULES = [
    ("M1.e", (8, 0), "M1_e"),
    ("M1.f", (8, 0), "M1_f"),
    ("M2.e", (10, 0), "Mn_e"),
    ("M2.f", (10, 0), "Mn_f"),
    ("M3.e", (30, 0), "Mn_e"),
    ("M3.f", (30, 0), "Mn_f"),
    ("M4.e", (50, 0), "Mn_e"),
    ("M4.f", (50, 0), "Mn_f"),
    ("M5.e", (67, 0), "Mn_e"),
    ("M5.f", (67, 0), "Mn_f"),
]
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_rule_table():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", RULE_TABLE)


def read_rules(path):
    """Space, width and run in um of each rule, from the kit's rule table."""
    with open(path) as handle:
        table = json.load(handle)
    values = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(values, dict):
        raise ValueError(f"{path} has no drc_rules table")
    rules = []
    for name, layer, key in RULES:
        figures = []
        for suffix in ("", "_w", "_cr"):
            value = values.get(key + suffix)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise ValueError(f"{path}: {key + suffix} is {value!r}, not a positive number")
            figures.append(float(value))
        rules.append((name, layer, *figures))
    return rules


def overlap(edge, other):
    """Length of the part of edge whose projection falls on other's line segment."""
    dx, dy = other.dx(), other.dy()
    length = other.length()
    if length == 0:
        return 0.0
    first = ((edge.p1.x - other.p1.x) * dx + (edge.p1.y - other.p1.y) * dy) / length
    second = ((edge.p2.x - other.p1.x) * dx + (edge.p2.y - other.p1.y) * dy) / length
    low, high = min(first, second), max(first, second)
    return max(0.0, min(high, length) - max(low, 0.0))


def violations(layout, top, layer, space, width, run):
    """Edge pairs closer than space where a line wider than width faces the other over more than run."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    metal = db.Region(top.begin_shapes_rec(index)).merged()
    if metal.is_empty():
        return []
    scale = layout.dbu
    half = int(round(width / 2 / scale))
    wide_edges = metal.sized(-half).sized(half).edges()
    least_run = run / scale
    found = []
    pairs = metal.space_check(int(round(space / scale)), False, db.Metrics.Projection)
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = db.Edges([edge]) & wide_edges
            if any(overlap(part, other) > least_run + 0.5 for part in parts.each()):
                box = pair.bbox()
                found.append((pair.distance() * scale, box.center().x * scale, box.center().y * scale))
                break
    return found


def check(path, rules):
    layout, top = read_top(path)
    results = []
    for name, layer, space, width, run in rules:
        results.append((name, space, width, run, violations(layout, top, layer, space, width, run)))
    return top.name, results


def main(arguments):
    rules_path = None
    if arguments[:1] == ["--rules"]:
        if len(arguments) < 2:
            print("wide space: ERROR --rules needs a file")
            return 2
        rules_path = arguments[1]
        arguments = arguments[2:]
    if not arguments:
        print("wide space: ERROR no GDS given")
        return 2

    # Read the kit's rule values
    try:
        rules = read_rules(rules_path or kit_rule_table())
    except (OSError, ValueError) as error:
        print(f"wide space: ERROR rule table: {error}")
        return 2

    # Check each cell
    failed = False
    for path in arguments:
        try:
            name, results = check(path, rules)
        except Exception as error:
            print(f"wide space: ERROR {path}: {error}")
            return 2
        count = 0
        for rule, space, width, run, found in results:
            if not found:
                continue
            count += len(found)
            places = ", ".join(f"({x:.3f}, {y:.3f})" for _, x, y in sorted(found, key=lambda item: item[1:])[:3])
            more = f" and {len(found) - 3} more" if len(found) > 3 else ""
            least = min(distance for distance, _, _ in found)
            print(f"wide space: {name}: {rule}: {len(found)} spaces under {space:g} um beside a line wider than "
                  f"{width:g} um over a run of more than {run:g} um, least {least:.3f} um, at {places}{more}")
        if count:
            failed = True
            print(f"wide space: FAIL {name}: {count} spaces")
        else:
            print(f"wide space: PASS {name}: {len(results)} rules")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
