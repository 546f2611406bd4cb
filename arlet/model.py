"""The model bench: block runs on transistors, the fit, and the model against the receiver."""

import os
import re

import numpy as np

from arlet.constants import BAND, BAND_POINTS, CARRIER, CODES, LOAD_CAPACITANCE, R_ANT, R_LOAD, R_TX
from arlet.decks import MODEL_OSDI, run_command, simulate, spiceinit
from arlet.errors import MeasurementError
from arlet.fit import (amplifier_parameters, bank_parameters, compression_amplitude,
                       model_card, tanh_compression_ratio)
from arlet.rf import noise_figure_db, relative_isolation_db, transducer_gain_db
from arlet.spicedata import read_table
from arlet.tones import tone_amplitudes

TONE_WINDOW = (1e-9, 2e-9)

# balance_core.toml's corners name the 1.2 V driver supply vdd; here it is vdd12
BANK_SUPPLY = {"Vvdd12 vdd12 0 {vdd}": "Vvdd12 vdd12 0 {vdd12}"}


def _row(frequency, target):
    frequency = np.real(frequency)
    row = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[row] - target) > 1e6:
        raise MeasurementError(f"no {target / 1e9:g} GHz point in the sweep")
    return row


def _carrier_row(frequency):
    return _row(frequency, CARRIER)


def _printed(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"the log prints {name} {len(found)} times, not once")
    return float(found[0])


def fit_bank(folder):
    text = simulate(folder, "bank", "core_bank.sp", replace=BANK_SUPPLY)
    table = read_table(os.path.join(folder, "core_bank_bits.txt"), rows=10)
    omega = 2 * np.pi * CARRIER
    parameters = bank_parameters(table["banks"], table["bits"], table["yon"], table["yoff"], omega)
    parameters["r_term"] = _printed(text, "rterm_ohm")
    return parameters


def tone_gains(table, drive_name, output_name, input_name=None):
    """Drive level and fundamental gain in dB of each transient in an appended table."""
    t = np.real(table["time"])
    starts = np.concatenate([[0], np.flatnonzero(np.diff(t) < 0) + 1, [t.size]])
    drives, gains = [], []
    for first, last in zip(starts[:-1], starts[1:]):
        rows = slice(first, last)
        output = tone_amplitudes(t[rows], np.real(table[output_name][rows]), [CARRIER], *TONE_WINDOW)[0]
        if input_name is None:
            level = float(np.real(table[drive_name][first]))
        else:
            level = tone_amplitudes(t[rows], np.real(table[input_name][rows]), [CARRIER], *TONE_WINDOW)[0]
        drives.append(level)
        gains.append(20 * np.log10(output / level))
    return np.array(drives), np.array(gains)


def fit_amplifier(folder):
    simulate(folder, "amplifier", "model_amplifier.sp")
    forward = read_table(os.path.join(folder, "model_amplifier_forward.txt"), rows=BAND_POINTS)
    output = read_table(os.path.join(folder, "model_amplifier_output.txt"), rows=BAND_POINTS)
    noise = read_table(os.path.join(folder, "model_amplifier_noise.txt"), rows=1)
    row = _carrier_row(forward["frequency"])
    omega = 2 * np.pi * CARRIER
    # r_load across the outputs and load_capacitance from each to ground
    y_load = 1 / R_LOAD + 1j * omega * LOAD_CAPACITANCE / 2
    parameters = amplifier_parameters(omega, forward["iin"][row], forward["vout"][row],
                                      output["vout"][row], y_load,
                                      float(np.real(noise["onoise_spectrum"][0])))
    tones = read_table(os.path.join(folder, "model_amplifier_tone.txt"), min_rows=1000)
    drive, gain = tone_gains(tones, "drive", "vout", "vin")
    amplitude = compression_amplitude(drive, gain)
    parameters["v_limit"] = amplitude / tanh_compression_ratio()
    return parameters, amplitude


def write_cards(folder, bank, amplifier):
    # the inductors are the receiver's own parameters, from spice/arlet_rx.spice
    # and their Q and coupling those of spice/passives.spice
    balance = model_card("balance_model", "arlet_balance", {"frequency": CARRIER, **bank})
    lines = [
        "* written by arlet.model from this corner's block runs",
        ".model hybrid_model arlet_hybrid lp={hybrid_primary} ls={hybrid_secondary}"
        " k={winding_coupling} q={winding_q} frequency={q_frequency}",
        balance + " l_series={series_inductance} l_strip_bal={bal_strip} l_strip_term={term_strip}"
        " q_inductor={inductor_q}",
        model_card("amplifier_model", "arlet_amplifier", amplifier),
    ]
    with open(os.path.join(folder, "model_cards.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def best_codes(codes, frequency, iso):
    """The best code at the carrier, and the code with the best least isolation over the band.

    The rows are every code at every frequency of one sweep, code by code.
    """
    codes = np.rint(np.real(codes)).astype(int)
    if codes.size != CODES * BAND_POINTS:
        raise MeasurementError(f"the search holds {codes.size} rows, not {CODES * BAND_POINTS}")
    codes = codes.reshape(CODES, BAND_POINTS)
    frequency = np.real(frequency).reshape(CODES, BAND_POINTS)
    iso = np.asarray(iso, dtype=float).reshape(CODES, BAND_POINTS)
    if not np.all(codes == np.arange(CODES)[:, None]):
        raise MeasurementError("the search does not hold every code once, in order")
    if not np.all(frequency == frequency[0]):
        raise MeasurementError("the codes were swept at different frequencies")
    if not np.all(np.isfinite(iso)):
        raise MeasurementError("an isolation figure is not finite")
    carrier = _carrier_row(frequency[0])
    band = (frequency[0] >= BAND[0] - 1e6) & (frequency[0] <= BAND[1] + 1e6)
    best = int(np.argmax(iso[:, carrier]))
    least = iso[:, band].min(axis=1)
    wide = int(np.argmax(least))
    return {"code": best, "iso_model_db": float(iso[best, carrier]), "wide_code": wide,
            "iso_wide_db": float(least[wide])}


def search(folder):
    simulate(folder, "search", "model_search.sp")
    table = read_table(os.path.join(folder, "model_search.txt"), rows=CODES * BAND_POINTS)
    iso = relative_isolation_db(table["vrx_ant"], table["vrx_tx"], 1.0, R_ANT, 1.0, R_TX)
    return best_codes(table["codes"], table["frequency"], np.real(iso))


def edge_gains_db(frequency, vout):
    """Gain from the antenna to the load at the band's low and high edge."""
    return tuple(transducer_gain_db(vout[_row(frequency, edge)], R_LOAD, 1.0, R_ANT) for edge in BAND)


def gain_and_transfer(folder, prefix):
    ant = read_table(os.path.join(folder, f"{prefix}_ant.txt"), rows=BAND_POINTS)
    noise = read_table(os.path.join(folder, f"{prefix}_noise.txt"), rows=BAND_POINTS)
    row = _carrier_row(ant["frequency"])
    if not np.allclose(np.real(noise["frequency"]), np.real(ant["frequency"])):
        raise MeasurementError(f"{prefix}: the noise and gain sweeps differ")
    return {
        "gain": transducer_gain_db(ant["vout"][row], R_LOAD, 1.0, R_ANT),
        "edges": edge_gains_db(ant["frequency"], ant["vout"]),
        "transfer": abs(complex(ant["vrx"][row])),
        "nf": noise_figure_db(float(np.real(noise["inoise_spectrum"][row])), R_ANT),
    }


def agreement(model, transistors, iso_model, iso_transistor):
    """The model's gain at the carrier and band edges and its isolation against the transistors'.

    Each error is the size of the difference, model and transistor figures beside it.
    """
    figures = {"gain_model_db": model["gain"], "gain_transistor_db": transistors["gain"],
               "gain_error_db": abs(model["gain"] - transistors["gain"])}
    for edge, gain_model, gain_transistor in zip(BAND, model["edges"], transistors["edges"]):
        name = f"{edge / 1e9:g}"
        figures[f"gain_model_{name}_db"] = gain_model
        figures[f"gain_transistor_{name}_db"] = gain_transistor
        figures[f"gain_error_{name}_db"] = abs(gain_model - gain_transistor)
    figures.update({"iso_model_db": iso_model, "iso_transistor_db": iso_transistor,
                    "iso_error_db": abs(iso_model - iso_transistor)})
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


def p1db_dbm(emf):
    """Available power at ANT, in dBm, of a peak emf behind the antenna resistance."""
    return 10 * np.log10(emf ** 2 / (8 * R_ANT) / 1e-3)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    spiceinit(folder, [MODEL_OSDI])

    bank = fit_bank(folder)
    amplifier, amplitude = fit_amplifier(folder)
    write_cards(folder, bank, amplifier)
    found = search(folder)
    code = found["code"]

    simulate(folder, "model_rx", "model_rx.sp", f".param code={code}\n")
    model = gain_and_transfer(folder, "model_rx")
    tones = read_table(os.path.join(folder, "model_rx_tone.txt"), min_rows=1000)
    emf, gain = tone_gains(tones, "emf", "vout")
    p1db_model = p1db_dbm(compression_amplitude(emf, gain))

    simulate(folder, "receiver", "model_receiver.sp", f".param code={code}\n")
    transistors = gain_and_transfer(folder, "model_receiver")
    ant = read_table(os.path.join(folder, "model_receiver_ant.txt"), rows=BAND_POINTS)
    tx = read_table(os.path.join(folder, "model_receiver_tx.txt"), rows=BAND_POINTS)
    row = _carrier_row(ant["frequency"])
    iso_transistor = relative_isolation_db(ant["vrx"][row], tx["vrx"][row], 1.0, R_ANT, 1.0, R_TX)
    # the block's compression amplitude at the LNA input, referred to ANT
    p1db_transistor = p1db_dbm(amplitude / transistors["transfer"])

    figures = agreement(model, transistors, found["iso_model_db"], float(np.real(iso_transistor)))

    print(f"code = {code}")
    print(f"wide_code = {found['wide_code']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"iso_wide_db = {found['iso_wide_db']:.6g}")
    print(f"nf_model_db = {model['nf']:.6g}")
    print(f"nf_transistor_db = {transistors['nf']:.6g}")
    print(f"p1db_model_dbm = {p1db_model:.6g}")
    print(f"p1db_transistor_dbm = {p1db_transistor:.6g}")
    for name, value in {**bank, **amplifier}.items():
        print(f"fit_{name} = {value:.6g}")


if __name__ == "__main__":
    run_command("model", main)
