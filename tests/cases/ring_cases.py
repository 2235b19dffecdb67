# Guard ring check cases
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "NWell": (31, 0), "EmWind": (33, 0), "Metal5": (67, 0),
}


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def nmos(self, x, y, width=1.0, length=0.13):
        """An n-channel device centred on (x, y)."""
        self.box("Activ", x - 0.5, y - width / 2, x + 0.5, y + width / 2)
        self.box("nSD", x - 0.6, y - width / 2 - 0.1, x + 0.6, y + width / 2 + 0.1)
        self.box("GatPoly", x - length / 2, y - width / 2 - 0.18, x + length / 2, y + width / 2 + 0.18)

    def gate(self, x1, y1, x2, y2):
        """A bare gate: GatPoly and Activ over the same box."""
        self.box("Activ", x1, y1, x2, y2)
        self.box("GatPoly", x1, y1, x2, y2)

    def npn(self, x, y):
        """An npn emitter window centred on (x, y)."""
        self.box("EmWind", x - 0.035, y - 0.45, x + 0.035, y + 0.45)

    def ring(self, x1, y1, x2, y2, width=0.7, gap=None, contacts=True, label="VSS"):
        """A pSD ring with Metal1 and contacts whose inner edge is the box; gap cuts the top side."""
        outer = (x1 - width, y1 - width, x2 + width, y2 + width)
        sides = [
            (outer[0], outer[1], outer[2], y1),
            (outer[0], y2, outer[2], outer[3]),
            (outer[0], y1, x1, y2),
            (x2, y1, outer[2], y2),
        ]
        if gap is not None:
            top = sides.pop(1)
            sides += [(top[0], top[1], gap[0], top[3]), (gap[1], top[1], top[2], top[3])]
        for side in sides:
            for layer in ("Activ", "pSD", "Metal1"):
                self.box(layer, *side)
            if contacts:
                self.contacts(*side)
        if label:
            self.label("Metal1", label, outer[0] + 0.3, outer[1] + 0.3)

    def contacts(self, x1, y1, x2, y2):
        """A row of 0.16 um contacts on a 0.34 um pitch inside a ring side."""
        along_x = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if along_x else (y2 - y1)
        count = int((length - 0.14) // 0.34)
        for k in range(count):
            offset = 0.07 + 0.18 / 2 + k * 0.34
            if along_x:
                cx, cy = x1 + offset + 0.08, (y1 + y2) / 2
            else:
                cx, cy = (x1 + x2) / 2, y1 + offset + 0.08
            self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def build():
    cases = []

    # Device inside a closed ring
    case = Case("closed")
    case.nmos(5, 5)
    case.ring(3, 3, 7, 7)
    cases.append(case)

    # Ring with a one-contact gap in its top side
    case = Case("gap")
    case.nmos(5, 5)
    case.ring(3, 3, 7, 7, gap=(4.92, 5.08))
    cases.append(case)

    # Ring deleted together with its label, other labels kept
    case = Case("ring_deleted")
    case.nmos(5, 5)
    case.box("Metal1", 5.2, 4.6, 5.4, 5.4)
    case.label("Metal1", "LP", 5.3, 5.0)
    cases.append(case)

    # Device that never had a ring
    case = Case("no_ring")
    case.nmos(5, 5)
    cases.append(case)

    # Two devices, the first ring open
    case = Case("two_first_open")
    case.nmos(5, 5)
    case.ring(3, 3, 7, 7, gap=(4.92, 5.08))
    case.nmos(15, 5)
    case.ring(13, 3, 17, 7)
    cases.append(case)

    # Two devices, the second ring open
    case = Case("two_second_open")
    case.nmos(5, 5)
    case.ring(3, 3, 7, 7)
    case.nmos(15, 5)
    case.ring(13, 3, 17, 7, gap=(14.92, 15.08))
    cases.append(case)

    # Gate 5 nm inside the ring's inner edge
    case = Case("edge_inside")
    case.gate(3.005, 4.5, 3.135, 5.5)
    case.ring(3, 3, 7, 7)
    cases.append(case)

    # Gate 5 nm over the ring's inner edge
    case = Case("edge_over")
    case.gate(2.995, 4.5, 3.135, 5.5)
    case.ring(3, 3, 7, 7)
    cases.append(case)

    # Closed ring with no contact
    case = Case("no_contacts")
    case.nmos(5, 5)
    case.ring(3, 3, 7, 7, contacts=False)
    cases.append(case)

    # Closed ring drawn inside an n-well
    case = Case("ring_in_nwell")
    case.nmos(5, 5)
    case.ring(3, 3, 7, 7)
    case.box("NWell", 1, 1, 9, 9)
    cases.append(case)

    # npn emitter inside and outside a closed ring
    case = Case("npn_closed")
    case.npn(5, 5)
    case.ring(3, 3, 7, 7)
    cases.append(case)

    case = Case("npn_no_ring")
    case.npn(5, 5)
    cases.append(case)

    return cases


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for case in build():
        print(f"ring cases: wrote {case.write(folder)}")
