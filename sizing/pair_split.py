# Pair pieces for the capacitance split
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import split_layout  # noqa: E402
from split_layout import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, POLY, TEXT, VIA1,  # noqa: E402
                          VIA2, VIA3, VIA4)

METALS = (METAL1, METAL2, METAL3, METAL4, METAL5)
PIN = {METAL3: (30, 2)}
NETS = ("LP", "LN")


def polygons(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return list(region.merged().each())


def main(arguments):
    if len(arguments) != 2:
        print("usage: pair_split.py LAYOUT.gds OUT.gds")
        return 2
    source, target = arguments
    try:
        layout, cell = split_layout.flat_cell(source)
    except ValueError as error:
        print(f"pair_split: FAIL {error}")
        return 1

    # Pieces of metal and the cuts between them
    pieces = {layer: polygons(layout, cell, layer) for layer in METALS}
    cuts = {VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3), VIA3: (METAL3, METAL4), VIA4: (METAL4, METAL5)}
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).merged()

    # Start from the port labels on Metal3
    net = {}
    texts = cell.begin_shapes_rec(layout.layer(*TEXT[METAL3]))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text() and shape.text.string in NETS:
            point = texts.trans() * shape.text.trans.disp.to_p()
            for index, polygon in enumerate(pieces[METAL3]):
                if polygon.inside(point):
                    net[(METAL3, index)] = shape.text.string
        texts.next()
    if sorted(set(net.values())) != sorted(NETS):
        print(f"pair_split: FAIL {source} has no Metal3 piece under each of the labels {', '.join(NETS)}")
        return 1

    # Follow the cuts down to Metal1, keeping each cut and the pieces it joins
    joins = []
    for layer, (lower, upper) in cuts.items():
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        for cut in region.each():
            below = [index for index, polygon in enumerate(pieces[lower]) if polygon.touches(cut.bbox())]
            above = [index for index, polygon in enumerate(pieces[upper]) if polygon.touches(cut.bbox())]
            if len(below) == 1 and len(above) == 1:
                joins.append((layer, cut.bbox(), (lower, below[0]), (upper, above[0])))
    changed = True
    while changed:
        changed = False
        for _, _, lower, upper in joins:
            if upper in net and lower not in net:
                net[lower] = net[upper]
                changed = True
            elif lower in net and upper not in net:
                net[upper] = net[lower]
                changed = True

    # Name the pieces: straps and covers by their layer, rails by what they feed, and the device metal under them
    kinds = {}
    for key in net:
        layer, index = key
        if layer in (METAL3, METAL4, METAL5):
            kinds[key] = f"metal{METALS.index(layer) + 1}"
        elif layer == METAL1:
            kinds[key] = "drain" if not (db.Region(pieces[METAL1][index]) & activ).is_empty() else "gate_metal"

    # Follow the gate contacts down to the poly, so that the gate's poly is a piece of its own
    pieces[POLY] = polygons(layout, cell, POLY)
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*CONT)))
    for key in [key for key in kinds if kinds[key] == "gate_metal"]:
        for cut in (contacts & db.Region(pieces[METAL1][key[1]])).each():
            below = [index for index, polygon in enumerate(pieces[POLY]) if polygon.touches(cut.bbox())]
            if len(below) == 1:
                joins.append((CONT, cut.bbox(), (POLY, below[0]), key))
                net[(POLY, below[0])] = net[key]
                kinds[(POLY, below[0])] = "gate_poly"
    for key in net:
        if key[0] == METAL2:
            below = {kinds[lower] for _, _, lower, upper in joins if upper == key and lower in kinds}
            if not below:
                print(f"pair_split: FAIL a Metal2 piece of {net[key]} feeds no device")
                return 1
            kinds[key] = {"drain": "drain_rail", "gate_metal": "gate_rail"}[below.pop()] if len(below) == 1 else "rail"

    # Cut every via of LP and LN and the gate contacts, so that each piece is a node of its own
    removed = 0
    for layer in (*cuts, CONT):
        index = layout.layer(*layer)
        doomed = [box for box_layer, box, lower, upper in joins if box_layer == layer and lower in net]
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            if any(shape.bbox().overlaps(box) or shape.bbox() == box for box in doomed):
                shapes.erase(shape)
                removed += 1

    # Move the port labels off, and label every piece at a point on it
    for layer in (TEXT[METAL3], PIN[METAL3]):
        cell.shapes(layout.layer(*layer)).clear()
    count = {}
    for key in sorted(net, key=lambda key: (key[0], net[key], kinds[key], key[1])):
        layer, index = key
        points = [box.center() for _, box, lower, upper in joins if key in (lower, upper)]
        name = f"{net[key]}_{kinds[key]}"
        count[name] = count.get(name, 0) + 1
        label = f"{name}_{count[name]}"
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(label, db.Trans(points[0])))
    layout.write(target)
    summary = ", ".join(f"{name} {number}" for name, number in sorted(count.items()))
    print(f"pair_split: {removed} vias and gate contacts cut, pieces {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
