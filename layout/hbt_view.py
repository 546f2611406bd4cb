"""Writes the extracted view of a cell that puts back each HBT's self-heating switch.

    python3 layout/hbt_view.py SCHEMATIC EXTRACTED OUTPUT

signoff's extraction writes each npn13G2 without the schematic's selft, so a
bench's selft would no longer reach a drawn HBT. Each extracted npn13G2 whose
schematic device passes selft gets selft={selft} again, after a check that its
name, nodes and emitter count are the schematic's. Every other line of the
extracted netlist, its capacitors among them, is kept as it is.
"""

import re
import sys

from rf_view import ViewError, cell_lines, parse_device, run, subcircuit_lines

MODEL = "npn13g2"


def schematic_hbts(schematic_text, cell):
    """name: (nodes, nx) of each schematic npn13G2 that passes selft."""
    hbts = {}
    for line in subcircuit_lines(schematic_text, cell):
        device = parse_device(line)
        if device and device[2].lower() == MODEL:
            name, nodes, _, parameters = device
            lowered = {key.lower(): value for key, value in parameters.items()}
            if lowered.get("selft") != "{selft}":
                raise ViewError(f"{name} in the schematic does not pass selft={{selft}}")
            hbts[name.lower()] = (nodes, lowered.get("nx", "1"))
    if not hbts:
        raise ViewError(f"the schematic of {cell} holds no npn13G2")
    return hbts


def hbt_view(schematic_text, extracted_text, cell):
    hbts = schematic_hbts(schematic_text, cell)
    found = set()
    written = []
    for line, inside in cell_lines(extracted_text, cell):
        device = parse_device(line) if inside else None
        if device and device[2].lower() == MODEL:
            name, nodes, _, parameters = device
            lowered = {key.lower(): value for key, value in parameters.items()}
            if name.lower() not in hbts:
                raise ViewError(f"{name} in the extraction has no npn13G2 of that name in the schematic")
            if name.lower() in found:
                raise ViewError(f"{name} appears twice in the extraction")
            schematic_nodes, nx = hbts[name.lower()]
            if [node.lower() for node in nodes] != [node.lower() for node in schematic_nodes]:
                raise ViewError(f"{name} joins {' '.join(nodes)} in the extraction, "
                                f"{' '.join(schematic_nodes)} in the schematic")
            if lowered.get("nx", "1") != nx:
                raise ViewError(f"{name} has nx={lowered.get('nx', '1')} in the extraction, nx={nx} in the schematic")
            if "selft" in lowered:
                raise ViewError(f"{name} already sets selft in the extraction")
            found.add(name.lower())
            line = line.split("$")[0].rstrip() + " selft={selft}"
        written.append(line)
    missing = sorted(set(hbts) - found)
    if missing:
        raise ViewError(f"the extraction lacks {', '.join(missing)}")
    return "\n".join(written) + "\n"


def main(argv):
    return run(argv, hbt_view, "hbt_view", "each HBT's selft", __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
