"""Writes the extracted view of a cell that signs off its RF switches.

    python3 layout/rf_view.py SCHEMATIC EXTRACTED OUTPUT

Magic extracts a multi-finger MOS as one device a finger, each with ng = 1, and
the kit's RF model (rfmode = 1) scales its gate resistance and fringe
capacitance with ng. Each schematic device with rfmode = 1 therefore becomes one
device again, with the schematic's orientation, the fingers' summed width and
junctions, the finger count, rfmode = 1 and pre_layout = 0. Every other line of
the extracted netlist, its capacitors among them, is kept as it is.
"""

import re
import sys

SIZE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ViewError(Exception):
    """An extracted netlist that does not fit its schematic."""


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if match is None:
        raise ViewError(f"{text!r} is no number")
    return float(match.group(1)) * SIZE_SCALE[match.group(2)]


def subcircuit_lines(text, cell):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise ViewError(f"no subcircuit {cell}")
    return match.group(1).splitlines()


def parse_device(line):
    """(name, nodes, model, parameters) of an instance line, or None."""
    words = line.split("$")[0].split()
    if not words or words[0][0] not in "Xx":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nodes[:-1], nodes[-1], parameters


def cell_lines(extracted_text, cell):
    """Each line of an extracted netlist, continuations joined, with whether it lies inside cell."""
    marked = []
    inside = False
    seen = []
    for line in re.sub(r"\n\+", " ", extracted_text).splitlines():
        if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I):
            inside = True
            seen.append("start")
        elif inside and re.match(r"\.ends", line, re.I):
            inside = False
            seen.append("end")
        marked.append((line, inside))
    if seen != ["start", "end"]:
        raise ViewError(f"the extracted netlist does not hold subcircuit {cell} once and whole")
    return marked


def rf_switches(schematic_text, cell):
    """Schematic devices with rfmode = 1: (name, drain, gate, source, body, model, ng)."""
    switches = []
    for line in subcircuit_lines(schematic_text, cell):
        device = parse_device(line)
        if device and device[3].get("rfmode") == "1":
            name, nodes, model, parameters = device
            if len(nodes) != 4:
                raise ViewError(f"{name} has {len(nodes)} nodes, expected 4")
            switches.append((name, *nodes, model, int(parameters.get("ng", "1"))))
    if not switches:
        raise ViewError(f"the schematic of {cell} holds no device with rfmode = 1")
    return switches


def merged_line(name, switch, fingers):
    _, drain, gate, source, body, model, count = switch
    lengths = {parameters["l"] for _, _, _, parameters in fingers}
    if len(lengths) != 1:
        raise ViewError(f"the fingers of {name} differ in length: {sorted(lengths)}")
    width = area_drain = area_source = perimeter_drain = perimeter_source = 0.0
    for _, nodes, _, parameters in fingers:
        forward = nodes[0] == drain
        width += number(parameters["w"])
        area_drain += number(parameters["ad" if forward else "as"])
        area_source += number(parameters["as" if forward else "ad"])
        perimeter_drain += number(parameters["pd" if forward else "ps"])
        perimeter_source += number(parameters["ps" if forward else "pd"])
    return (f"{name} {drain} {gate} {source} {body} {model} w={width * 1e6:.6g}u "
            f"l={lengths.pop()} ng={count} ad={area_drain * 1e12:.6g}p as={area_source * 1e12:.6g}p "
            f"pd={perimeter_drain * 1e6:.6g}u ps={perimeter_source * 1e6:.6g}u rfmode=1 pre_layout=0")


def rf_view(schematic_text, extracted_text, cell):
    switches = rf_switches(schematic_text, cell)
    groups = {switch[0]: [] for switch in switches}
    first_line = {}
    kept = []
    for index, (line, inside) in enumerate(cell_lines(extracted_text, cell)):
        device = parse_device(line) if inside else None
        owner = None
        if device and len(device[1]) == 4:
            _, nodes, model, _ = device
            for switch in switches:
                name, drain, gate, source, body, switch_model, _ = switch
                if (model == switch_model and nodes[1] == gate and nodes[3] == body
                        and {nodes[0], nodes[2]} == {drain, source}):
                    owner = name
                    break
        if owner is None:
            kept.append((index, line))
        else:
            groups[owner].append(device)
            first_line.setdefault(owner, index)

    for switch in switches:
        name, count = switch[0], switch[6]
        if len(groups[name]) != count:
            raise ViewError(f"{name} has {len(groups[name])} fingers in the extraction, "
                            f"{count} in the schematic")
        kept.append((first_line[name], merged_line(name, switch, groups[name])))
    return "\n".join(line for _, line in sorted(kept, key=lambda item: item[0])) + "\n"


def run(argv, make_view, name, what, usage):
    """The command line of a view script: read, make the view and write it with its heading."""
    if len(argv) != 4:
        print(usage, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            schematic = handle.read()
        with open(argv[2]) as handle:
            extracted = handle.read()
        cell = re.search(r"^\.subckt\s+(\S+)", extracted, re.M | re.I)
        if cell is None:
            raise ViewError(f"{argv[2]} holds no subcircuit")
        text = make_view(schematic, extracted, cell.group(1))
    except (OSError, ViewError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as handle:
        handle.write(f"* {cell.group(1)}, Magic's extraction with {what} (written by layout/{name}.py)\n" + text)
    return 0


def main(argv):
    return run(argv, rf_view, "rf_view", "each RF switch as one device", __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
