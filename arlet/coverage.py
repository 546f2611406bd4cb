"""Coverage of the antenna VSWR 1.3 circle by the balance banks.

    python3 -m arlet.coverage [-j CORES]

Runs rx_ac at tt, ss_cold and ss_hot for eight antennas 45 degrees apart on
the VSWR 1.3 circle, and writes doc/records/coverage.rst with every result,
misses included. The 50 ohm antenna is the sign-off run's own rx_ac. The antenna is
the parameter antenna of benches/sources.spice (0 to 8). ngspice keeps the last
definition of a parameter, so each antenna gets a copy of rx_ac.sp under
build/coverage that sets it after the include, and a configuration there adds
those decks to signoff/arlet.toml as benches.
"""

import argparse
import os
import subprocess
import sys

import numpy as np

from arlet.codes import bank_values
from arlet.errors import MeasurementError
from arlet.post import ANTENNA_REFLECTION, R_ANT, rx_ac

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/arlet.toml"
CORNERS = ("tt", "ss_cold", "ss_hot")
ANTENNAS = range(1, 9)
EDGE_NEEDED = 1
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
    """Copies of rx_ac.sp, one an antenna, and a configuration that runs them."""
    folder = os.path.join(ROOT, OUT)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "benches", "rx_ac.sp")) as handle:
        deck = handle.read()
    include = ".include benches/sources.spice\n"
    if deck.count(include) != 1:
        raise MeasurementError("benches/rx_ac.sp does not include benches/sources.spice once")
    config = [f"# written by arlet/coverage.py\ninclude = \"{CONFIG}\"\n"]
    for antenna in ANTENNAS:
        path = os.path.join(OUT, f"{bench(antenna)}.sp")
        with open(os.path.join(ROOT, path), "w") as handle:
            handle.write(deck.replace(include, f"{include}.param antenna={antenna}\n"))
        config.append(f"[[bench]]\nname = \"{bench(antenna)}\"\ndeck = \"{path}\"\n"
                      f"post = \"python3 -m arlet.post rx_ac\"\n")
    config_path = os.path.join(OUT, "coverage.toml")
    with open(os.path.join(ROOT, config_path), "w") as handle:
        handle.write("\n".join(config))
    return config_path


def simulate(cores):
    command = ["signoff", "sim", write_benches(), *(bench(antenna) for antenna in ANTENNAS),
               "--corner", ",".join(CORNERS), "--out", os.path.join(OUT, "runs"), "-j", str(cores)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    lines = [line for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")]
    if not lines:
        raise MeasurementError(f"signoff sim ended without its summary (exit {result.returncode})")
    return " ".join(command), lines[-1]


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
            "at the best of all 256 codes, with the antenna's available power taken from its",
            "own resistance. The best code must lie at least one LSB inside both ends of both",
            "banks.", "",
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
