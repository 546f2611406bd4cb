"""The receiver's command benches: the composed code search, then the whole receiver at its code.

    python3 -m arlet.receiver {rx_ac,rx_stab,rx_settle,rx_ip3,duplex} [--antenna N]

Each bench finds the best code from balance_network alone at all 256 codes
composed with one run of the rest of the receiver (arlet/compose.py), then
runs the whole receiver at that code and prints its figures.
"""

import argparse
import os
import re

import numpy as np

from arlet import post
from arlet.codes import best_code, edge_lsb
from arlet.compose import attach, code_grid, drive_rows, two_port_network
from arlet.constants import ANT_OFFSET, CARRIER, R_ANT, R_LOAD, R_TX
from arlet.decks import run_command, simulate, spiceinit
from arlet.errors import MeasurementError
from arlet.rf import edwards_sinsky_mu, relative_isolation_db, transducer_gain_db, two_port_s
from arlet.spicedata import read_table
from arlet.tones import tone_amplitudes

SWEEP = "ac dec 20 1e9 100e9"
CARRIER_SWEEP = "ac lin 1 $&carrier $&carrier"
SEARCH_DRIVES = {0: "ant", 1: "tx", 2: "bal"}
STAB_DRIVES = {0: "port1", 1: "port2", 2: "bal"}
DUPLEX_WINDOW = 8e-9
TOUCHSTONE = "receiver_best.s2p"


def composed_isolation(folder):
    """Isolation at every code from a folder's search_core and search_rest tables."""
    core = read_table(os.path.join(folder, "search_core.txt"))
    frequency, admittance = code_grid(core, "admittance")
    rest = drive_rows(read_table(os.path.join(folder, "search_rest.txt")), SEARCH_DRIVES, frequency)
    bal = rest["bal"]
    vrx = {drive: attach(rest[drive]["vrx"], rest[drive]["ibal"], bal["vrx"], bal["ibal"], admittance)[:, 0]
           for drive in ("ant", "tx")}
    # the antenna's available power comes from its own resistance
    ant_resistance = float(np.real(rest["ant"]["ant_resistance"][0]))
    return relative_isolation_db(vrx["ant"], vrx["tx"], 1.0, ant_resistance, 1.0, R_TX)


class Search:
    """The composed search at one corner or sample, from this run folder's own runs."""

    def __init__(self, folder, antenna=None):
        self.folder = folder
        self.antenna = antenna
        simulate(folder, "search_core", "search_core.sp")
        simulate(folder, "search_rest", "search_rest.sp", replace=self._antenna_line())
        self.iso_db = composed_isolation(folder)
        self.code = best_code(np.arange(len(self.iso_db)), self.iso_db)

    def _antenna_line(self):
        if self.antenna is None:
            return None
        include = ".include benches/sources.spice\n"
        return {include: f"{include}.param antenna = {int(self.antenna)}\n"}

    def receiver(self, name, body, replace=None):
        """Run a bench body on the whole receiver at the searched code."""
        replace = dict(replace or {})
        replace.update(self._antenna_line() or {})
        return simulate(self.folder, name, body, f".param code={self.code}\n", replace)


def mismatch_sample():
    """Whether signoff's header for this run loads the kit's mismatch libraries."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.path.isfile(header):
        raise MeasurementError("SIGNOFF_HEADER names no file")
    with open(header) as handle:
        libraries = re.findall(r"^\.lib\s+\S+\s+(\S+)", handle.read(), re.M | re.I)
    if not libraries:
        raise MeasurementError(f"{header} loads no model library")
    return any(name.lower().endswith("_mismatch") for name in libraries)


def rx_ac(folder, antenna=None):
    search = Search(folder, antenna)
    search.receiver("rx_ac", "rx_ac.sp")
    figures = post.rx_ac(folder)
    if figures["code"] != search.code:
        raise MeasurementError(f"the receiver ran code {figures['code']}, the search chose {search.code}")
    composed = float(search.iso_db[search.code])
    whole = figures["iso_db"]
    notes = []
    if mismatch_sample():
        # The whole receiver's run draws every device afresh, so its isolation
        # belongs to another sample than the search's.
        figures["iso_db"] = composed
        notes.append("mismatch sample: iso_db is the composed isolation of this sample's own runs")
    figures.update({"iso_composed_db": composed, "iso_whole_db": whole,
                    "iso_composition_error_db": abs(whole - composed), "notes": notes})
    figures["edge_lsb"] = edge_lsb(search.code)
    return figures


def stab_ports(rows):
    """Port 1 and differential port 2 quantities of one drive."""
    v2 = rows["v(outp)"] - rows["v(outn)"]
    i2 = (rows["i2p"] - rows["i2n"]) / 2
    return rows["v(ant)"], rows["i1"], v2, i2


def rx_stab(folder):
    search = Search(folder)
    simulate(folder, "stab_core", "search_core.sp",
             replace={CARRIER_SWEEP: SWEEP, "wrdata search_core.txt": "wrdata stab_core.txt"})
    simulate(folder, "stab_rest", "search_stab.sp")
    frequency, admittance = code_grid(read_table(os.path.join(folder, "stab_core.txt")), "admittance")
    rest = drive_rows(read_table(os.path.join(folder, "stab_rest.txt")), STAB_DRIVES, frequency)

    bal = stab_ports(rest["bal"])
    ports = []
    for drive in ("port1", "port2"):
        shorted = stab_ports(rest[drive])
        ports.append(tuple(attach(value, rest[drive]["ibal"], driven, rest["bal"]["ibal"], admittance)
                           for value, driven in zip(shorted, bal)))
    s = two_port_s(ports[0], ports[1], (R_ANT, R_LOAD))
    mu = edwards_sinsky_mu(s)
    worst = best_code(np.arange(len(mu)), -np.min(mu, axis=1))
    # Touchstone 2.0 keeps each port's own reference impedance
    two_port_network(s[search.code], frequency, (R_ANT, R_LOAD)).write_touchstone(
        os.path.join(folder, TOUCHSTONE), version="2.0")

    search.code, best = worst, search.code
    search.receiver("rx_stab", "rx_stab.sp")
    figures = post.rx_stab(folder)
    figures.update({"mu_code": worst, "mu_composed_min": float(np.min(mu)), "code": best})
    return figures


def rx_settle(folder):
    search = Search(folder)
    search.receiver("rx_settle", "rx_settle.sp")
    return {**post.rx_settle(folder), "code": search.code}


def rx_ip3(folder):
    search = Search(folder)
    search.receiver("rx_ip3", "rx_ip3.sp")
    return {**post.rx_ip3(folder), "code": search.code}


def duplex(folder):
    search = Search(folder)
    search.receiver("duplex", "duplex.sp")
    table = read_table(os.path.join(folder, "duplex.txt"), min_rows=1000)
    t = np.real(table["time"])
    window = (t[-1] - DUPLEX_WINDOW, t[-1])
    tones = [CARRIER, CARRIER + ANT_OFFSET]
    v_rx = np.real(table["v(xdut.xrx.rxp)"] - table["v(xdut.xrx.rxn)"])
    rx_tx, rx_ant = tone_amplitudes(t, v_rx, tones, *window)
    out_ant = tone_amplitudes(t, np.real(table["v(outp)"] - table["v(outn)"]), tones, *window)[1]
    emf_tx = tone_amplitudes(t, np.real(table["v(tx_source)"]), tones, *window)[0]
    emf_ant = tone_amplitudes(t, np.real(table["v(ant_source)"]), tones, *window)[1]
    return {
        "code": search.code,
        "iso_db": relative_isolation_db(rx_ant, rx_tx, emf_ant, R_ANT, emf_tx, R_TX),
        "gain_db": transducer_gain_db(out_ant, R_LOAD, emf_ant, R_ANT),
    }


BENCHES = {"rx_ac": rx_ac, "rx_stab": rx_stab, "rx_settle": rx_settle, "rx_ip3": rx_ip3,
           "duplex": duplex}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m arlet.receiver")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--antenna", type=int, help="antenna on the VSWR 1.3 circle (rx_ac only)")
    arguments = parser.parse_args()
    if arguments.antenna is not None and arguments.bench != "rx_ac":
        parser.error("--antenna goes with rx_ac")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    spiceinit(folder)
    if arguments.bench == "rx_ac":
        figures = rx_ac(folder, arguments.antenna)
    else:
        figures = BENCHES[arguments.bench](folder)
    for note in figures.pop("notes", []):
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    run_command("receiver", main)
