"""Coverage of the antenna VSWR 1.3 circle by the balance banks.

    python3 -m arlet.coverage [-j CORES]

Runs rx_ac at tt, ss_cold and ss_hot for eight antennas 45 degrees apart on
the VSWR 1.3 circle, and writes doc/records/coverage.rst with every result,
misses included. The antenna is the parameter antenna of benches/sources.spice
(0 to 8), which the rx_ac command sets with --antenna, so a configuration under
build/coverage adds one bench an antenna to signoff/arlet.toml.
"""

import argparse
import json
import os
import sys

import numpy as np

from arlet.codes import bank_values, edge_lsb
from arlet.decks import signoff_sweep
from arlet.errors import MeasurementError
from arlet.constants import ANTENNA_REFLECTION, R_ANT
from arlet.post import rx_ac

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/arlet.toml"
CORNERS = ("tt", "ss_cold", "ss_hot")
CELLS = ["balance_core", "lna", "bias", "buffer"]
ANTENNAS = range(1, 9)
EDGE_NEEDED = 2
OUT = os.path.join("build", "coverage")
RECORD = os.path.join("doc", "records", "coverage.rst")


def antenna_impedance(antenna):
    """The antenna that the deck models for its parameter antenna."""
    if antenna == 0:
        return complex(R_ANT)
    gamma = ANTENNA_REFLECTION * np.exp(1j * np.pi / 4 * (antenna - 1))
    return complex(R_ANT * (1 + gamma) / (1 - gamma))


def bench(antenna):
    return f"rx_ac_antenna{antenna}"


def run_folder(corner, antenna):
    return os.path.join(ROOT, OUT, "runs", "spec", bench(antenna), corner)


def write_benches():
    """A configuration with one rx_ac bench an antenna."""
    folder = os.path.join(ROOT, OUT)
    os.makedirs(folder, exist_ok=True)
    config = [f"# written by arlet/coverage.py\ninclude = \"{CONFIG}\"\n"]
    for antenna in ANTENNAS:
        config.append(f"[[bench]]\nname = \"{bench(antenna)}\"\n"
                      f"command = \"python3 -m arlet.receiver rx_ac --antenna {antenna}\"\n"
                      f"cell = {json.dumps(CELLS)}\n")
    config_path = os.path.join(OUT, "coverage.toml")
    with open(os.path.join(ROOT, config_path), "w") as handle:
        handle.write("\n".join(config))
    return config_path


def simulate(cores):
    command, summary, output = signoff_sweep(write_benches(), [bench(antenna) for antenna in ANTENNAS],
                                             CORNERS, os.path.join(OUT, "runs"), cores)
    sys.stdout.write(output)
    return command, summary


def results():
    rows = []
    for corner in CORNERS:
        for antenna in ANTENNAS:
            folder = run_folder(corner, antenna)
            try:
                figures = rx_ac(folder)
            except MeasurementError as error:
                rows.append((corner, antenna, None, str(error)))
                continue
            figures["edge_lsb"] = edge_lsb(figures["code"])
            rows.append((corner, antenna, figures, ""))
    return rows


def verdict(figures):
    if figures is None:
        return "no result"
    return "met" if figures["edge_lsb"] >= EDGE_NEEDED else "missed"


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Antenna (ohm)", "     - Isolation (dB)",
             "     - Code (C1, C2)", "     - Edge (LSB)", "     - Result"]
    for corner, antenna, figures, error in rows:
        impedance = antenna_impedance(antenna)
        name = f"{impedance.real:.1f} {'+' if impedance.imag >= 0 else '-'} j{abs(impedance.imag):.1f}"
        if figures is None:
            cells = ["", "", "", f"no result: {error}"]
        else:
            bank1, bank2 = bank_values(figures["code"])
            cells = [f"{figures['iso_db']:.1f}", f"{figures['code']} ({bank1}, {bank2})",
                     str(figures["edge_lsb"]), verdict(figures)]
        lines.append(f"   * - {corner}")
        lines += [f"     - {cell}" for cell in [name] + cells]
    return lines


def write_record(command, summary, rows):
    missed = [row for row in rows if verdict(row[2]) != "met"]
    text = ["Coverage of the VSWR 1.3 circle", "===============================", "",
            "Written by ``make coverage`` (``arlet/coverage.py``). The run was::", "",
            f"    {command}", "",
            f"and signoff reported: {summary}", "",
            "Each antenna is a series resistor and inductor or capacitor that gives its",
            "impedance at 28 GHz, with 1 Mohm across a series capacitor. Isolation is read",
            "at the best of all 256 codes, found by the composed search and read from the",
            "whole receiver at that code, with the antenna's available power taken from its",
            "own resistance. The best code must lie at least two LSB inside both ends of both",
            "banks. Both banks' ground returns are carried at the layout's estimates.", "",
            *table(rows), "",
            f"{len(rows) - len(missed)} of {len(rows)} cases met, {len(missed)} missed or gave no result.", ""]
    path = os.path.join(ROOT, RECORD)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    return missed


def main(argv):
    parser = argparse.ArgumentParser(description="VSWR 1.3 coverage of the balance banks")
    parser.add_argument("-j", "--cores", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv[1:])
    command, summary = simulate(options.cores)
    missed = write_record(command, summary, results())
    print(f"wrote {RECORD}: {len(missed)} cases missed or gave no result")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
