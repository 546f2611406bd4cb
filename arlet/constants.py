"""Bench constants from benches/constants.spice, the one place that sets them.

The file is read once, on import, into the module-level names at the end,
which every measurement module uses.
"""

import re
from pathlib import Path

from arlet.errors import MeasurementError

PATH = Path(__file__).resolve().parent.parent / "benches" / "constants.spice"
NAMES = ("r_antenna", "r_tx", "r_load", "load_capacitance", "carrier", "reference_current",
         "antenna_reflection", "ant_offset", "ip3_spacing", "band_low", "band_high", "band_points", "tx_to_bal")

_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt]?)",
                    re.IGNORECASE)
_CONTROL = re.compile(r"\.csparam\s+(\w+)\s*=\s*\{\s*(\w+)\s*\}", re.IGNORECASE)


def read_constants(path=PATH):
    """The constants by name, in SI units.

    Every line must be a comment, blank, a .param with a plain number, or a
    .csparam that hands one of those to the control sections.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    values = {}
    handed = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        param = _PARAM.fullmatch(line)
        control = _CONTROL.fullmatch(line)
        if param:
            name = param.group(1).lower()
            if name in values:
                raise MeasurementError(f"{path}:{number}: {name} is set twice")
            values[name] = float(param.group(2)) * _SCALE[param.group(3).lower()]
        elif control and control.group(1).lower() == control.group(2).lower():
            handed.append((number, control.group(1).lower()))
        else:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}")

    for number, name in handed:
        if name not in values:
            raise MeasurementError(f"{path}:{number}: .csparam {name} has no .param")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no .param for {', '.join(missing)}")
    return values


def bench_constants(path=PATH):
    """The constants under the names that the measurement code uses."""
    values = read_constants(path)
    points = values["band_points"]
    if points != int(points) or points < 2:
        raise MeasurementError(f"{path}: band_points is {points:g}, not a whole number of at least 2")
    if not values["band_low"] < values["carrier"] < values["band_high"]:
        raise MeasurementError(f"{path}: the carrier lies outside the band")
    return {
        "R_ANT": values["r_antenna"],
        "R_TX": values["r_tx"],
        "R_LOAD": values["r_load"],
        "LOAD_CAPACITANCE": values["load_capacitance"],
        "CARRIER": values["carrier"],
        "ANT_OFFSET": values["ant_offset"],
        "IP3_SPACING": values["ip3_spacing"],
        "ANTENNA_REFLECTION": values["antenna_reflection"],
        "BAND": (values["band_low"], values["band_high"]),
        "BAND_POINTS": int(points),
        "REFERENCE_CURRENT": values["reference_current"],
        "TX_TO_BAL_DB": values["tx_to_bal"],
    }


_BENCH = bench_constants()
R_ANT = _BENCH["R_ANT"]
R_TX = _BENCH["R_TX"]
R_LOAD = _BENCH["R_LOAD"]
LOAD_CAPACITANCE = _BENCH["LOAD_CAPACITANCE"]
CARRIER = _BENCH["CARRIER"]
ANT_OFFSET = _BENCH["ANT_OFFSET"]
IP3_SPACING = _BENCH["IP3_SPACING"]
ANTENNA_REFLECTION = _BENCH["ANTENNA_REFLECTION"]
BAND = _BENCH["BAND"]
BAND_POINTS = _BENCH["BAND_POINTS"]
REFERENCE_CURRENT = _BENCH["REFERENCE_CURRENT"]
TX_TO_BAL_DB = _BENCH["TX_TO_BAL_DB"]

# the balance code is the byte B[7:0]
CODES = 256
