# EXTBlock over p+ poly resistors
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))
from ring_check import flat_region, read_top  # noqa: E402

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18


def add_extblock(path):
    """Cover each rppd's poly with EXTBlock, which Magic does not write; return the count."""
    layout, top = read_top(path)

    # Find the bodies as the deck does: poly under pSD and SalBlock, without nSD
    poly = (flat_region(layout, top, GATPOLY) + flat_region(layout, top, POLYRES)).merged()
    bodies = (flat_region(layout, top, POLYRES) & flat_region(layout, top, PSD)
              & flat_region(layout, top, SALBLOCK)) - flat_region(layout, top, NSD)
    resistors = poly.interacting(bodies)
    count = resistors.count()
    if count == 0:
        return 0

    # Grow the whole poly, heads included, because Rppd.d measures from the heads
    grown = resistors.sized(round(ENCLOSURE / layout.dbu)).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(grown)
    layout.write(path)
    return count


def main(paths):
    if not paths:
        print("extblock: no GDS given")
        return 2
    for path in paths:
        try:
            count = add_extblock(path)
        except Exception as error:
            print(f"extblock: ERROR {path}: {error}")
            return 2
        print(f"extblock: {path}: {count} rppd covered")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
