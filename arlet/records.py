"""Records on the receiver model, too long for CI.

    python3 -m arlet.records vswr
    python3 -m arlet.records compression

Each corner's model is fitted by the model bench (signoff sim ... model), whose
run folder holds the corner's header, the cells and the model cards. vswr
searches all 256 codes on the model for sixteen antennas on the VSWR 1.3 circle
at every corner. compression sweeps TX power at the model's best code at every
corner, and checks three powers on transistors at tt. Both write their tables,
misses included, under doc/records.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from arlet.constants import ANT_OFFSET, ANTENNA_REFLECTION, CARRIER, R_ANT, R_LOAD, R_TX
from arlet.bank_record import rating_mark, tx_rating
from arlet.codes import edge_lsb
from arlet.decks import ROOT, bench_body, config_corners, run_deck, signoff_sim
from arlet.errors import MeasurementError
from arlet.model import BAND_POINTS, CODES, best_codes
from arlet.rf import relative_isolation_db, transducer_gain_db
from arlet.spicedata import read_table
from arlet.tones import tone_amplitudes

OUT = os.path.join("build", "records")
RECORDS = os.path.join("doc", "records")
ANTENNA_POINTS = 16
ISOLATION_LIMIT_DB = 25.0
TX_POWERS_DBM = np.arange(-10.0, 15.1, 2.5)
TRANSISTOR_POWERS_DBM = (-10.0, 5.0, 15.0)
WINDOW = 8e-9
BANK_RECORD = os.path.join(RECORDS, "bank_large_signal.rst")


def fitted_model(corner):
    """Run the model bench at a corner and return its run folder and printed figures."""
    _, _, folder, printed = signoff_sim("signoff/arlet.toml", "model", corner,
                                        os.path.join(OUT, f"model_{corner}"), ("code", "gain_error_db"))
    return folder, printed


def run_model_deck(model_folder, folder, body, parameters):
    """A deck on the fitted model, in its own folder, with parameters after the sources."""
    os.makedirs(folder, exist_ok=True)
    for name in (".spiceinit", "model_cards.spice"):
        shutil.copy(os.path.join(model_folder, name), folder)
    include = ".include benches/sources.spice\n"
    text = bench_body(body, {include: include + parameters})
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {body}\n.include {os.path.join(model_folder, 'header.spice')}\n"
                     f".include {os.path.join(model_folder, 'cells.spice')}\n{text}")
    for name in os.listdir(folder):
        if name.endswith(".txt"):
            os.remove(os.path.join(folder, name))
    run_deck(folder, deck, os.path.join(folder, "run.log"), timeout=3600)


def antenna_impedance(antenna, points=ANTENNA_POINTS):
    """The antenna of benches/sources.spice for its parameters antenna and antenna_points."""
    gamma = ANTENNA_REFLECTION * np.exp(2j * np.pi * (antenna - 1) / points)
    return complex(R_ANT * (1 + gamma) / (1 - gamma))


def vswr_folder(corner, antenna):
    return os.path.join(ROOT, OUT, "vswr", corner, f"antenna{antenna}")


def vswr_rows(corner):
    """Antenna, impedance, best code and its isolation, from a corner's record runs."""
    rows = []
    for antenna in range(1, ANTENNA_POINTS + 1):
        table = read_table(os.path.join(vswr_folder(corner, antenna), "model_search.txt"),
                           rows=CODES * BAND_POINTS)
        impedance = antenna_impedance(antenna)
        iso = relative_isolation_db(table["vrx_ant"], table["vrx_tx"], 1.0, impedance.real, 1.0, R_TX)
        found = best_codes(table["codes"], table["frequency"], np.real(iso))
        rows.append((antenna, impedance, found["code"], found["iso_model_db"]))
    return rows


def vswr_corner(corner):
    model_folder, printed = fitted_model(corner)
    for antenna in range(1, ANTENNA_POINTS + 1):
        run_model_deck(model_folder, vswr_folder(corner, antenna), "model_search.sp",
                       f".param antenna = {antenna} antenna_points = {ANTENNA_POINTS}\n")
    return printed, vswr_rows(corner)


def balance_lines(balance):
    """The model's balance network against the transistors', corner by corner.

    balance maps a corner to the model bench's printed figures, of which
    iso_model_db and iso_transistor_db give the two isolations at the
    model's own best code.
    """
    lines = ["These figures rest on the model's balance network. At the model's own best",
             "code the model bench finds this isolation on the model and on transistors:", ""]
    for corner, printed in balance.items():
        model, transistors = float(printed["iso_model_db"]), float(printed["iso_transistor_db"])
        lines.append(f"- {corner}: {model:.1f} dB on the model, {transistors:.1f} dB on transistors, "
                     f"{model - transistors:+.1f} dB apart.")
    return lines + [""]


def vswr_text(results, command):
    lines = [
        "Isolation over the VSWR 1.3 circle",
        "==================================",
        "",
        f"Made by ``{command}``, on the Verilog-A model fitted at each corner by the",
        "model bench, whose block runs use the extracted balance network. For each of",
        f"{ANTENNA_POINTS} antennas evenly spaced on the circle (reflection {ANTENNA_REFLECTION:g} at",
        f"28 GHz, from angle 0) we searched all {CODES} codes on the model and give the",
        f"best code and its isolation at 28 GHz, against the {ISOLATION_LIMIT_DB:g} dB of the",
        "isolation row. Isolation is taken at equal available power at ANT and TX.",
        "",
    ]
    lines += balance_lines({corner: printed for corner, (printed, _) in results.items()})
    for corner, (printed, rows) in results.items():
        misses = [row for row in rows if row[3] < ISOLATION_LIMIT_DB]
        title = f"{corner}"
        lines += [title, "-" * len(title), ""]
        lines += [f"The model at {corner} matches the transistors' gain within "
                  f"{float(printed['gain_error_db']):.2f} dB. "
                  f"{len(rows) - len(misses)} of {len(rows)} antennas are met, the least "
                  f"isolation is {min(row[3] for row in rows):.1f} dB, and the best code lies "
                  f"at least {min(edge_lsb(row[2]) for row in rows)} LSB from every bank end.", ""]
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - Antenna", "     - Angle (degrees)", "     - Impedance (ohm)",
                  "     - Best code", "     - Edge distance (LSB)", "     - Isolation (dB)",
                  "     - Result"]
        for antenna, impedance, code, iso in rows:
            angle = 360.0 * (antenna - 1) / ANTENNA_POINTS
            sign = "+" if impedance.imag >= 0 else "-"
            lines += [f"   * - {antenna}", f"     - {angle:.1f}",
                      f"     - {impedance.real:.1f} {sign} j{abs(impedance.imag):.1f}",
                      f"     - {code}", f"     - {edge_lsb(code)}", f"     - {iso:.1f}",
                      f"     - {'met' if iso >= ISOLATION_LIMIT_DB else 'missed'}"]
        lines.append("")
    return "\n".join(lines)


def ant_tone_gain_db(table):
    """Transducer gain of the ANT tone from its emf behind the antenna to the load."""
    t = np.real(table["time"])
    window = (t[-1] - WINDOW, t[-1])
    tones = [CARRIER, CARRIER + ANT_OFFSET]
    out = tone_amplitudes(t, np.real(table["v(outp)"] - table["v(outn)"]), tones, *window)[1]
    emf = tone_amplitudes(t, np.real(table["v(ant_source)"]), tones, *window)[1]
    return transducer_gain_db(out, R_LOAD, emf, R_ANT)


def bank_thresholds(path=BANK_RECORD):
    """TX power per corner above which the bank leaves the model, from the bank record.

    Each corner gives (power, kind): kind "at" for a crossing inside the sweep,
    "above" when the whole sweep up to power stayed within the limit, and
    "below" when the lowest power was already beyond it.
    """
    try:
        with open(os.path.join(ROOT, path)) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing; make record-bank writes it") from None
    found = re.findall(r"^The threshold TX power at (\w+) is (above |below )?([+-]\d+\.?\d*) dBm", text, re.M)
    if not found:
        raise MeasurementError(f"{path} gives no threshold")
    return {corner: (float(power), kind.strip() or "at") for corner, kind, power in found}


def outside_model(power, threshold):
    """Whether a TX power lies where the bank record shows, or cannot show, a linear bank."""
    if threshold is None:
        return "bank not measured"
    limit, kind = threshold
    if kind == "below" or (kind == "at" and power > limit):
        return "outside the model"
    if kind == "above" and power > limit:
        return "beyond the bank record"
    return ""


def compression_folder(corner, power):
    return os.path.join(ROOT, OUT, "compression", corner, f"tx{power:+.1f}")


def transistor_folder(power):
    return os.path.join(ROOT, OUT, "compression", "transistors", f"tx{power:+.1f}")


def compression_gains(corner):
    """The ANT tone's gain at each TX power, from a corner's record runs on the model."""
    return np.array([ant_tone_gain_db(read_table(os.path.join(compression_folder(corner, power),
                                                              "model_duplex.txt"), min_rows=1000))
                     for power in TX_POWERS_DBM])


def compression_corner(corner):
    model_folder, printed = fitted_model(corner)
    code = int(printed["code"])
    for power in TX_POWERS_DBM:
        run_model_deck(model_folder, compression_folder(corner, power), "model_duplex.sp",
                       f".param code = {code} tx_dbm = {power}\n")
    return model_folder, code, compression_gains(corner), printed


def transistor_compression_gains():
    return np.array([ant_tone_gain_db(read_table(os.path.join(transistor_folder(power), "duplex.txt"),
                                                 min_rows=1000))
                     for power in TRANSISTOR_POWERS_DBM])


def transistor_gains(model_folder, code):
    """The ANT tone's gain on transistors at a few TX powers, at the model's code."""
    for power in TRANSISTOR_POWERS_DBM:
        folder = transistor_folder(power)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(model_folder, ".spiceinit"), folder)
        amplitude = np.sqrt(8 * R_TX * 1e-3 * 10 ** (power / 10))
        include = ".include benches/sources.spice\n"
        text = bench_body("duplex.sp", {include: include + f".param code = {code} "
                                        f"tx_amplitude = {amplitude:.9g}\n"})
        deck = os.path.join(folder, "run.sp")
        with open(deck, "w") as handle:
            handle.write(f"* duplex\n.include {os.path.join(model_folder, 'header.spice')}\n"
                         f".include {os.path.join(model_folder, 'cells.spice')}\n{text}")
        run_deck(folder, deck, os.path.join(folder, "run.log"), timeout=7200)
    return transistor_compression_gains()


def ratings(corners):
    """Each corner's TX rating from a bank_stress run there, with its command and summary."""
    return {corner: tx_rating(os.path.join(OUT, "ratings"), corner) for corner in corners}


def marks(power, threshold, rating):
    """The notes on one compression point: outside the model and over the TX rating."""
    return ", ".join(mark for mark in (outside_model(power, threshold), rating_mark(power, rating)) if mark)


def compression_text(results, transistors, thresholds, command, rated, balance=None):
    lines = [
        "RX gain compression under TX leakage",
        "====================================",
        "",
        f"Made by ``{command}``. A TX tone at 28.00 GHz and an ANT tone at",
        "-50 dBm on 28.25 GHz drive the Verilog-A model, fitted at each corner by the",
        "model bench from block runs on the extracted balance network, at the",
        "model's best code. The gain is the ANT tone's transducer gain to the 100 ohm",
        "load, and the compression is its fall from the gain at -10 dBm TX.",
        "The model's bank is linear. Above the TX power at which the transistor",
        "balance network's Z_BAL moves by more than 0.05 in reflection coefficient",
        "(``make record-bank``, tt and ss_hot), the model's points are outside the",
        "model and are marked so. The bank record did not run at ss_cold and ff_cold,",
        "and those columns say so.",
        "",
        "The TX rating at a corner is the TX power at which bank_stress, run at that corner",
        "by this record, finds a bank device's terminal pair at the kit's 1.6 V. Points above",
        "it are marked as over the rating.",
        "",
        *(balance_lines(balance) if balance else []),
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - TX rating (dBm)",
        "     - Command",
    ]
    for corner, (rating, rating_command, _) in rated.items():
        lines += [f"   * - {corner}", f"     - {rating:+.2f}", f"     - ``{rating_command}``"]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - TX power (dBm)",
    ]
    for corner in results:
        lines.append(f"     - {corner} (dB)")
    for index, power in enumerate(TX_POWERS_DBM):
        lines.append(f"   * - {power:+.1f}")
        for corner, (code, gains) in results.items():
            drop = gains[index] - gains[0]
            mark = marks(power, thresholds.get(corner), rated[corner][0])
            lines.append(f"     - {drop:+.2f}" + (f" ({mark})" if mark else ""))
    lines += ["", "Codes: " + ", ".join(f"{corner} {code}" for corner, (code, _) in results.items())
              + ".", ""]
    code, gains = results["tt"]
    lines += ["Checks on transistors at tt", "---------------------------", "",
              "The receiver on transistors (schematic, extracted balance network) in the",
              "full-duplex transient of ``benches/duplex.sp`` at the same code, against",
              "the model.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - TX power (dBm)", "     - Model gain (dB)", "     - Transistor gain (dB)",
              "     - Difference (dB)", "     - TX rating"]
    for power, measured in zip(TRANSISTOR_POWERS_DBM, transistors):
        modelled = gains[int(np.flatnonzero(np.isclose(TX_POWERS_DBM, power))[0])]
        lines += [f"   * - {power:+.1f}", f"     - {modelled:.2f}", f"     - {measured:.2f}",
                  f"     - {modelled - measured:+.2f}",
                  f"     - {rating_mark(power, rated['tt'][0]) or 'within'}"]
    lines.append("")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m arlet.records")
    parser.add_argument("record", choices=["vswr", "compression"])
    arguments = parser.parse_args(argv)
    command = f"make record-{arguments.record}"
    os.makedirs(os.path.join(ROOT, RECORDS), exist_ok=True)
    if arguments.record == "vswr":
        results = {corner: vswr_corner(corner) for corner in config_corners("signoff/arlet.toml")}
        text = vswr_text(results, command)
        path = os.path.join(ROOT, RECORDS, "vswr.rst")
    else:
        thresholds = bank_thresholds()
        corners = config_corners("signoff/arlet.toml")
        unknown = [corner for corner in corners if corner not in config_corners("signoff/balance_core.toml")]
        if unknown:
            raise MeasurementError(f"signoff/balance_core.toml has no corner {', '.join(unknown)}")
        rated = ratings(corners)
        results = {}
        balance = {}
        for corner in corners:
            model_folder, code, gains, balance[corner] = compression_corner(corner)
            results[corner] = (code, gains)
            if corner == "tt":
                tt_folder = model_folder
        transistors = transistor_gains(tt_folder, results["tt"][0])
        text = compression_text(results, transistors, thresholds, command, rated, balance)
        path = os.path.join(ROOT, RECORDS, "compression.rst")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
