# Fine array pieces for the capacitance split
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import split_layout  # noqa: E402
from split_layout import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, POLY, TEXT, VIA1,  # noqa: E402
                          VIA2, VIA3, VIA4)

# Layers of the kit beyond the shared ones: (GDS layer, datatype)
POLYRES = (128, 0)
MIM, TOPMETAL1, TOPVIA2, TOPMETAL2 = (36, 0), (126, 0), (133, 0), (134, 0)
CONDUCTORS = (POLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)
CUTS = {CONT: (POLY, METAL1), VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3), VIA3: (METAL3, METAL4),
        VIA4: (METAL4, METAL5), TOPVIA2: (TOPMETAL1, TOPMETAL2)}
TEXT = {**TEXT, TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}
PINS = ((126, 2), (134, 2))
TANKS = ("LP", "LN")

# The kit's Metal5 and TopMetal1 around a MIM, and the gap that parts a plate from the wire it feeds
PLATE_MARGIN = 0.6
GAP = 0.02


def merged(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def inside_point(polygon):
    """A point inside a Manhattan polygon: the centre of its first trapezoid."""
    for part in db.Region(polygon).decompose_trapezoids_to_region().each():
        return part.bbox().center()
    raise ValueError("empty polygon")


def labels(layout, cell, layer, names):
    """Points of the texts on a layer whose strings are in names."""
    found = []
    texts = cell.begin_shapes_rec(layout.layer(*layer))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text() and shape.text.string in names:
            found.append((shape.text.string, texts.trans() * shape.text.trans.disp.to_p()))
        texts.next()
    return found


def main(arguments):
    if len(arguments) != 2:
        print("usage: fine_split.py LAYOUT.gds OUT.gds")
        return 2
    source, target = arguments
    try:
        layout, cell = split_layout.flat_cell(source)
    except ValueError as error:
        print(f"fine_split: FAIL {error}")
        return 1
    dbu = layout.dbu

    # Conductors as pieces, with resistor bodies taken out of the poly so that no resistor joins two nets
    regions = {layer: merged(layout, cell, layer) for layer in CONDUCTORS}
    regions[POLY] = (regions[POLY] - merged(layout, cell, POLYRES)).merged()
    pieces = {layer: list(region.each()) for layer, region in regions.items()}
    mims = list(merged(layout, cell, MIM).each())
    if not mims:
        print(f"fine_split: FAIL {source} has no MIM")
        return 1
    middle = cell.bbox().center().x

    # Name each MIM's bottom plate by its side and row, and each tank by its label
    net = {}
    plates = {}
    rows = sorted({mim.bbox().bottom for mim in mims})
    for mim in mims:
        box = mim.bbox()
        side = "gp" if box.center().x < middle else "gn"
        name = f"{side}{rows.index(box.bottom) + 1}"
        plates[name] = box.enlarged(round(PLATE_MARGIN / dbu), round(PLATE_MARGIN / dbu))
        below = [index for index, polygon in enumerate(pieces[METAL5]) if polygon.touches(box)]
        above = [index for index, polygon in enumerate(pieces[TOPMETAL1]) if polygon.touches(box)]
        if len(below) != 1 or len(above) != 1:
            print(f"fine_split: FAIL the MIM at {box.to_dtype(dbu)} has no single plate on Metal5 and TopMetal1")
            return 1
        net[(METAL5, below[0])] = name
        net.setdefault((TOPMETAL1, above[0]), None)
    found = labels(layout, cell, TEXT[TOPMETAL1], TANKS) + labels(layout, cell, TEXT[TOPMETAL2], TANKS)
    for name, point in found:
        for layer in (TOPMETAL1, TOPMETAL2):
            for index, polygon in enumerate(pieces[layer]):
                if polygon.inside(point):
                    net[(layer, index)] = name
    if sorted({name for name in net.values() if name in TANKS}) != sorted(TANKS):
        print(f"fine_split: FAIL {source} has no TopMetal piece under each of the labels {', '.join(TANKS)}")
        return 1

    # Follow the cuts from the plates and the tank labels through every piece of those nets
    joins = []
    for layer, (lower, upper) in CUTS.items():
        for cut in merged(layout, cell, layer).each():
            box = cut.bbox()
            below = [index for index, polygon in enumerate(pieces[lower]) if polygon.touches(box)]
            above = [index for index, polygon in enumerate(pieces[upper]) if polygon.touches(box)]
            if len(below) == 1 and len(above) == 1:
                joins.append((layer, box, (lower, below[0]), (upper, above[0])))
    changed = True
    while changed:
        changed = False
        for _, _, lower, upper in joins:
            for here, there in ((lower, upper), (upper, lower)):
                if net.get(here) and not net.get(there):
                    net[there] = net[here]
                    changed = True
    unnamed = [key for key, name in net.items() if not name]
    if unnamed:
        print("fine_split: FAIL a MIM's top plate reaches neither tank label")
        return 1

    # Name the pieces below Metal5: the stacks at the varactors and at the resistor heads, and the poly
    # Name a stack by where it lies, inside the plate's inner edge at the varactors or beyond it at the resistor.
    new = {METAL5: [], TOPMETAL1: []}
    activ = merged(layout, cell, ACTIV)
    kinds = {}
    for key, name in net.items():
        layer, index = key
        if layer in new:
            continue
        polygon = pieces[layer][index]
        if name in TANKS:
            kinds[key] = "topmetal2_strap"
            continue
        edge = min(abs(plates[name].left - middle), abs(plates[name].right - middle))
        place = "band" if abs(polygon.bbox().center().x - middle) < edge else "head"
        if layer == POLY:
            kinds[key] = "gate_poly" if not (db.Region(polygon) & activ).is_empty() else "resistor_head"
        else:
            kinds[key] = f"{place}_metal{CONDUCTORS.index(layer)}"

    # Part each plate from the metal it feeds, on Metal5 for the gates and TopMetal1 for the tanks
    for key in sorted(net):
        layer, index = key
        if layer not in new:
            continue
        polygon = db.Region(pieces[layer][index])
        boxes = db.Region()
        for name, box in plates.items():
            if name == net[key] or net[key] in TANKS:
                boxes.insert(box)
        plate = polygon & boxes
        rest = polygon - boxes.sized(round(GAP / dbu))
        if net[key] in TANKS:
            new[layer].append((key, plate, "top_plate"))
            new[layer].append((key, rest, "topmetal1_strap"))
        else:
            new[layer].append((key, plate, "plate"))
            new[layer].append((key, rest, "metal5_wire"))

    # Cut every join of these nets, so that each piece is a node of its own
    removed = 0
    for layer in CUTS:
        index = layout.layer(*layer)
        doomed = [box for box_layer, box, lower, upper in joins if box_layer == layer and lower in net]
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            if any(shape.bbox().overlaps(box) or shape.bbox() == box for box in doomed):
                shapes.erase(shape)
                removed += 1

    # Redraw the parted layers, move the tank labels off, and label every piece at a point on it
    entries = []
    for layer, parts in new.items():
        index = layout.layer(*layer)
        kept = regions[layer] - db.Region([pieces[layer][key[1]] for key, _, _ in parts])
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
        for key, region, kind in parts:
            for polygon in region.merged().each():
                cell.shapes(index).insert(polygon)
                entries.append((layer, net[key], kind, polygon))
    for key, name in net.items():
        if key[0] not in new:
            entries.append((key[0], name, kinds[key], pieces[key[0]][key[1]]))
    for layer in (TEXT[TOPMETAL1], TEXT[TOPMETAL2], *PINS):
        cell.shapes(layout.layer(*layer)).clear()
    count = {}
    for layer, name, kind, polygon in sorted(entries, key=lambda entry: (entry[1], entry[2], entry[0])):
        label = f"{name}_{kind}"
        count[label] = count.get(label, 0) + 1
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(f"{label}_{count[label]}",
                                                               db.Trans(inside_point(polygon))))

    # Name the cell after the file, which is how the extraction script loads it
    cell.name = Path(target).stem
    layout.write(target)
    summary = ", ".join(f"{name} {number}" for name, number in sorted(count.items()))
    print(f"fine_split: {removed} cuts removed, pieces {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
