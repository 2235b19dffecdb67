# Wide-line space check cases
import sys

from ring_cases import Case as RingCase


class Case(RingCase):
    def lines(self, layer, lower, upper, space, run, x=0.0, y=0.0, length=None):
        """A line of width lower under one of width upper, space apart, facing over run."""
        length = run if length is None else length
        self.box(layer, x, y, x + length, y + lower)
        self.box(layer, x, y + lower + space, x + run, y + lower + space + upper)


def build(folder):
    cases = []

    # Build Metal2 cases at and past each limit of rule Mn.e
    case = Case("space_past")
    case.lines("Metal2", 1.95, 1.95, 0.235, 1.85)
    cases.append(case)
    case = Case("space_at")
    case.lines("Metal2", 1.95, 1.95, 0.24, 1.85)
    cases.append(case)
    case = Case("width_past")
    case.lines("Metal2", 0.39, 0.395, 0.22, 2.0)
    cases.append(case)
    case = Case("width_at")
    case.lines("Metal2", 0.39, 0.39, 0.22, 2.0)
    cases.append(case)
    case = Case("run_past")
    case.lines("Metal2", 0.5, 0.5, 0.22, 1.005)
    cases.append(case)
    case = Case("run_at")
    case.lines("Metal2", 0.5, 0.5, 0.22, 1.0)
    cases.append(case)

    # Build Metal1 cases of rule M1.e
    case = Case("metal1_past")
    case.lines("Metal1", 0.305, 0.305, 0.215, 1.5)
    cases.append(case)
    case = Case("metal1_at")
    case.lines("Metal1", 0.305, 0.305, 0.22, 1.5)
    cases.append(case)

    # Build Metal5 cases of rule Mn.f
    case = Case("plate_past")
    case.lines("Metal5", 10.005, 0.5, 0.595, 10.005)
    cases.append(case)
    case = Case("plate_at")
    case.lines("Metal5", 10.005, 0.5, 0.6, 10.005)
    cases.append(case)

    # Build a narrow arm of a wide pad beside a narrow line
    case = Case("narrow_arm")
    case.box("Metal2", 0.0, 0.0, 2.0, 2.0)
    case.box("Metal2", 2.0, 0.0, 5.0, 0.3)
    case.box("Metal2", 2.5, 0.52, 5.0, 0.82)
    cases.append(case)

    # Build a wide pad that faces a line over 0.9 um, with its narrow arm going on
    case = Case("short_wide_run")
    case.box("Metal2", 0.0, 0.0, 0.9, 2.0)
    case.box("Metal2", 0.9, 0.0, 5.0, 0.3)
    case.box("Metal2", 0.0, 2.22, 5.0, 2.52)
    cases.append(case)

    # Build two faults of unequal space in both orders
    case = Case("unequal_first")
    case.lines("Metal2", 1.0, 1.0, 0.23, 2.0)
    case.lines("Metal2", 1.0, 1.0, 0.235, 2.0, x=10.0)
    cases.append(case)
    case = Case("unequal_second")
    case.lines("Metal2", 1.0, 1.0, 0.235, 2.0)
    case.lines("Metal2", 1.0, 1.0, 0.23, 2.0, x=10.0)
    cases.append(case)

    # Build two top cells
    case = Case("two_tops")
    case.lines("Metal2", 1.0, 1.0, 0.3, 2.0)
    case.layout.create_cell("other")
    cases.append(case)

    for case in cases:
        case.write(folder)


if __name__ == "__main__":
    build(sys.argv[1])
