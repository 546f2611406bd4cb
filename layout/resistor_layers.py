"""Add the resistor layers that Magic leaves out of its IHP SG13G2 GDS.

Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so neither
the kit's decks nor a GDS read back into Magic see them as those resistors. Both
layers go on each resistor cell as its poly (heads and body) grown by 0.18 um,
the enclosure of rules Rppd.b, Rhi.c and Rhi.e.

Usage: resistor_layers.py MAGIC_GDS OUTPUT_GDS
"""

import sys

import klayout.db as db

GATPOLY, POLYRES, NSD, EXTBLOCK = (5, 0), (128, 0), (7, 0), (111, 0)
ENCLOSURE_NM = 180


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly, body = layout.layer(*GATPOLY), layout.layer(*POLYRES)
    found = 0
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd_", "rhigh_")):
            continue
        grown = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged().sized(ENCLOSURE_NM)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(grown)
        if cell.name.startswith("rhigh_"):
            cell.shapes(layout.layer(*NSD)).insert(grown)
        found += 1
    if not found:
        sys.exit(f"{source} holds no rppd or rhigh cell")
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
