"""npn13G2 cells from the kit's KLayout PCell, written as static GDS for Magic.

Magic's own npn generator draws GDS that the kit's DRC deck refuses, so the
Magic scripts read these cells read-only instead. Under any Python with the
klayout module,
    python3 layout/npn13g2.py OUT_FOLDER NX [NX ...]
writes OUT_FOLDER/npn13G2_nxN.gds with one top cell, npn13G2_nxN.
"""

import os
import sys
from pathlib import Path


def kit_paths():
    python = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    return [python, python / "pycell4klayout-api" / "source" / "python"]


def write_cell(folder, nx):
    import pya

    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if device is None:
        raise SystemExit("npn13g2: the kit's SG13_dev library has no npn13G2 PCell")
    top = layout.create_cell(f"npn13G2_nx{nx}")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    # The PCell variant and its library proxy stay behind as empty cells after flattening.
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(index)
    if top.bbox().empty():
        raise SystemExit(f"npn13g2: the PCell drew nothing at Nx = {nx}")
    path = Path(folder) / f"npn13G2_nx{nx}.gds"
    layout.write(str(path))
    box = top.dbbox()
    print(f"{path}: {box.width():.3f} x {box.height():.3f} um")


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit(__doc__)
    for path in kit_paths():
        if not path.is_dir():
            raise SystemExit(f"npn13g2: {path} is missing")
        sys.path.insert(0, str(path))
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    Path(arguments[0]).mkdir(parents=True, exist_ok=True)
    for nx in arguments[1:]:
        write_cell(arguments[0], int(nx))


if __name__ == "__main__":
    main(sys.argv[1:])
