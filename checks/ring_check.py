# Guard ring check
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
EMITTERS = [(33, 0), (156, 0)]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def read_top(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise ValueError(f"{path} has {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def devices(layout, top):
    """Every MOS gate and npn emitter, found from the drawn layers alone."""
    activ = flat_region(layout, top, ACTIV)
    gates = (flat_region(layout, top, GATPOLY) & activ).merged()
    found = [("MOS gate", polygon) for polygon in gates.each()]
    for layer in EMITTERS:
        for polygon in flat_region(layout, top, layer).merged().each():
            found.append(("npn emitter", polygon))
    return found


def ring_holes(layout, top):
    """The areas enclosed by closed loops of pSD Activ with Metal1 and contacts."""
    ring = (flat_region(layout, top, ACTIV) & flat_region(layout, top, PSD)
            & flat_region(layout, top, METAL1)) - flat_region(layout, top, NWELL)
    contacts = flat_region(layout, top, CONT)
    holes = db.Region()
    for polygon in ring.merged().each():
        if db.Region(polygon).interacting(contacts).is_empty():
            continue
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return holes.merged()


def check(path):
    layout, top = read_top(path)
    scale = layout.dbu
    holes = ring_holes(layout, top)
    found = devices(layout, top)
    missing = []
    for kind, polygon in found:
        if db.Region(polygon).inside(holes).is_empty():
            box = polygon.bbox()
            missing.append((kind, box.center().x * scale, box.center().y * scale))
    return top.name, len(found), missing


def main(paths):
    if not paths:
        print("ring check: no GDS given")
        return 2
    failed = False
    for path in paths:
        try:
            name, count, missing = check(path)
        except Exception as error:
            print(f"ring check: ERROR {path}: {error}")
            return 2
        for kind, x, y in sorted(missing, key=lambda item: (item[1], item[2])):
            print(f"ring check: {name}: no closed guard ring around {kind} at ({x:.3f}, {y:.3f}) um")
        if missing:
            failed = True
            print(f"ring check: FAIL {name}: {len(missing)} of {count} devices without a closed guard ring")
        else:
            print(f"ring check: PASS {name}: {count} devices, each inside a closed guard ring")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
