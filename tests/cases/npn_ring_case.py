# Guard ring around a PCell npn
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ring_cases import Case  # noqa: E402

SPACE = 0.6


def build(device_path, name):
    """A closed ring 0.6 um outside the device's outline, with the device as a subcell."""
    case = Case(name)
    device = db.Layout()
    device.read(str(device_path))
    tops = device.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{device_path} has {len(tops)} top cells, not one")
    cell = case.layout.create_cell(tops[0].name)
    cell.copy_tree(tops[0])
    case.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    box = cell.dbbox()
    case.ring(box.left - SPACE, box.bottom - SPACE, box.right + SPACE, box.top + SPACE)
    return case


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("npn ring case: usage: npn_ring_case.py DEVICE.gds OUTPUT.gds")
        sys.exit(2)
    output = Path(sys.argv[2])
    case = build(Path(sys.argv[1]), output.stem)
    print(f"npn ring case: wrote {case.write(output.parent)}")
