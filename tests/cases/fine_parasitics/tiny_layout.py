# Tiny fine array layout for the fine_split tests
import sys

import klayout.db as db


def build(path, labels, child=False, mim=True):
    """One element a side: a MIM on its Metal5 plate under a labelled TopMetal1 plate, a Metal5 gate wire to a
    via stack down to a Metal1 pad, and a contacted gate poly across an Activ strip.

    The LN side is the mirror image of the LP side about x = 20 um. An empty label leaves that plate
    unlabelled, child adds a subcell, and mim false leaves out the MIMs.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), y1, max(x1, x2), y2))

    for side, name in enumerate(labels):
        def place(x):
            return 40 - x if side else x

        shapes = [((67, 0), 0, 0, 6.2, 6.2), ((126, 0), 0.8, 0.8, 5.4, 5.4), ((129, 0), 1.5, 1.5, 4.7, 4.7),
                  ((67, 0), 6.2, 2.9, 16.0, 3.3), ((66, 0), 15.0, 2.995, 15.19, 3.185),
                  ((50, 0), 14.9, 2.9, 16.0, 3.3), ((49, 0), 15.0, 2.995, 15.19, 3.185),
                  ((30, 0), 14.9, 2.9, 16.0, 3.3), ((29, 0), 15.0, 2.995, 15.19, 3.185),
                  ((10, 0), 14.9, 2.9, 16.0, 3.3), ((19, 0), 15.0, 2.995, 15.19, 3.185),
                  ((8, 0), 14.9, 2.9, 18.5, 3.3), ((6, 0), 17.9, 3.02, 18.06, 3.18),
                  ((5, 0), 17.7, 2.8, 18.3, 3.4), ((5, 0), 18.3, 3.0, 19.0, 3.2), ((1, 0), 18.6, 2.0, 18.8, 4.2)]
        if mim:
            shapes.append(((36, 0), 0.6, 0.6, 5.6, 5.6))
        for layer, x1, y1, x2, y2 in shapes:
            box(layer, place(x1), y1, place(x2), y2)
        if name:
            top.shapes(layout.layer(126, 25)).insert(db.DText(name, db.DTrans(place(3.1), 3.1)))

    # VSS tap
    box((1, 0), 0, -2, 40, -1.5)
    box((14, 0), -0.1, -2.1, 40.1, -1.4)
    for k in range(30):
        box((6, 0), 0.5 + k, -1.83, 0.66 + k, -1.67)
    box((8, 0), 0, -2, 40, -1.5)
    top.shapes(layout.layer(8, 25)).insert(db.DText("VSS", db.DTrans(20, -1.75)))

    if child:
        other = layout.create_cell("other")
        other.shapes(layout.layer(8, 0)).insert(db.DBox(0, 10, 1, 11))
        top.insert(db.DCellInstArray(other.cell_index(), db.DTrans()))
    layout.write(path)


if __name__ == "__main__":
    options = sys.argv[3:]
    build(sys.argv[1], sys.argv[2].split(","), "child" in options, "nomim" not in options)
