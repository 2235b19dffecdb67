# Layers and reading for the capacitance splits
import klayout.db as db

# Layers of the kit: (GDS layer, datatype)
ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = \
    (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TEXT = {POLY: (5, 0), METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}


def flat_cell(source):
    """The layout of a file and its one flat top cell, or ValueError."""
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1 or any(True for _ in tops[0].each_child_cell()):
        raise ValueError(f"{source} is not one flat cell")
    return layout, tops[0]
