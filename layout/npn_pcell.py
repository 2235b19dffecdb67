# npn13G2 from the kit's PCell
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

USAGE = "npn pcell: usage: npn_pcell.py OUTPUT.gds NX LE_UM CELL"


def load_library():
    """Register the kit's SG13_dev library, as the kit's KLayout start-up macro does."""
    kit = os.environ.get("PDK_ROOT", "")
    python = Path(kit) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not kit or not (python / "sg13g2_pycell_lib").is_dir():
        raise RuntimeError(f"no sg13g2_pycell_lib under PDK_ROOT '{kit}'")
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # Give the library a temporary folder of its own, because it writes fixed file names into
    # the shared one, where two builds at once would overwrite each other's
    private = tempfile.mkdtemp(prefix="npn_pcell_")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401, E402
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library did not register SG13_dev")


def draw(path, emitters, length, name):
    """Write one npn13G2 with the given emitter count and length as the only cell of a GDS."""
    load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters, "le": length * 1e-6})
    if variant is None:
        raise RuntimeError("SG13_dev has no npn13G2 PCell")

    # Copy the variant into a plain cell, so that the GDS holds no PCell context
    cell = layout.create_cell(f"{name}_copy")
    cell.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    cell.name = name

    # Refuse a device that the PCell drew without its emitter windows
    windows = db.Region(cell.begin_shapes_rec(layout.layer(33, 0))).merged().count()
    if windows != emitters:
        raise RuntimeError(f"the PCell drew {windows} emitter windows for Nx {emitters}")

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return windows


def main(arguments):
    if len(arguments) != 4:
        print(USAGE)
        return 2
    path, emitters, length, name = arguments
    try:
        emitters = int(emitters)
        length = float(length)
        windows = draw(Path(path), emitters, length, name)
    except Exception as error:
        print(f"npn pcell: ERROR {error}")
        return 2
    print(f"npn pcell: wrote {path} ({name}, {windows} emitters of {length:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
