# Tiny two-net layout for the pair_split tests
import sys

import klayout.db as db


def build(path, nets, child=False):
    """Each net as a contacted drain on Activ, a contacted gate, a Metal2 rail and a labelled Metal3 strap.

    The second net is the mirror image of the first about x = 6 um, and a labelled VSS tap lies below both.
    An empty name leaves that net's strap without a label, and child adds a subcell.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), y1, max(x1, x2), y2))

    # Both nets
    for side, name in enumerate(nets):
        def place(x):
            return 12 - x if side else x

        for layer, x1, y1, x2, y2 in (((1, 0), 0.5, 0, 1.5, 3), ((8, 0), 0.8, 0.5, 1.2, 4.0),
                                      ((6, 0), 0.92, 1.42, 1.08, 1.58), ((5, 0), 2.5, 0, 3.5, 1),
                                      ((6, 0), 2.92, 0.42, 3.08, 0.58), ((8, 0), 2.6, 0.3, 3.4, 4.0),
                                      ((10, 0), 0.5, 3.5, 4.0, 4.5), ((19, 0), 0.905, 3.905, 1.095, 4.095),
                                      ((19, 0), 2.905, 3.905, 3.095, 4.095), ((30, 0), 3.5, 3.5, 4.5, 8),
                                      ((29, 0), 3.905, 3.905, 4.095, 4.095)):
            box(layer, place(x1), y1, place(x2), y2)
        if name:
            top.shapes(layout.layer(30, 25)).insert(db.DText(name, db.DTrans(place(4.0), 6.0)))

    # VSS tap
    box((1, 0), 0, -2, 12, -1.5)
    box((14, 0), -0.1, -2.1, 12.1, -1.4)
    for k in range(10):
        box((6, 0), 0.5 + k, -1.83, 0.66 + k, -1.67)
    box((8, 0), 0, -2, 12, -1.5)
    top.shapes(layout.layer(8, 25)).insert(db.DText("VSS", db.DTrans(6, -1.75)))

    if child:
        other = layout.create_cell("other")
        other.shapes(layout.layer(8, 0)).insert(db.DBox(0, 10, 1, 11))
        top.insert(db.DCellInstArray(other.cell_index(), db.DTrans()))
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2].split(","), sys.argv[3:] == ["child"])
