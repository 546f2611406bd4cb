"""Figures of the arlet-duplex benches from the tables that their decks write.

Run as `python3 -m arlet.post BENCH [FOLDER]` after the deck; FOLDER defaults
to $SIGNOFF_DIR. Each figure is printed as `name = value`.
"""

import os
import sys

import numpy as np

from arlet.banks import largest_step_lsb
from arlet.codes import best_code
from arlet.constants import CARRIER, CODES, IP3_SPACING, R_ANT, R_LOAD, R_TX, TX_TO_BAL_DB
from arlet.envelope import final_level, peak_envelope, settling_time, sustained_oscillation
from arlet.errors import MeasurementError
from arlet.loop import loop_gain, phase_margin_deg, unity_gain_frequency
from arlet.rf import (edwards_sinsky_mu, noise_figure_db, reflection, relative_isolation_db,
                      transducer_gain_db, two_port_s)
from arlet.spicedata import read_table
from arlet.stress import highest_level_dbm, mos_devices, pair_peaks, worst_pair
from arlet.tones import iip3_dbm, tone_amplitudes

S11_POINTS = 5

# BAL mirrors ANT. The hybrid splits the PA's power between ANT and BAL, so BAL
# has 3 dB less available than the TX port. The TX port is rated at +10 dBm.
R_BAL = R_ANT
# CT within 0.1 V of its final level, about 4 kT/q, gives the input devices a
# few percent of their current.
CT_ONSET_V = 0.1
CT_SETTLED_S = 10e-9
TX_RATING_DBM = 10.0
PAIR_LIMIT_V = 1.6
CORE_SCHEMATIC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                              "spice", "balance_core.spice")
# balance_core's ports as the bench connects them
CORE_PORTS = {f"B{bit}": f"v(b{bit})" for bit in range(8)}
CORE_PORTS["VDD12"] = "v(vdd12)"


def _code_column(table, name="codes"):
    return np.rint(np.real(table[name])).astype(int)


def rx_ac(folder):
    """Figures of the whole receiver at the one code that the deck ran."""
    isolation = read_table(os.path.join(folder, "rx_ac_isolation.txt"), rows=1)
    best_table = read_table(os.path.join(folder, "rx_ac_best.txt"), rows=S11_POINTS)
    noise = read_table(os.path.join(folder, "rx_ac_noise.txt"), rows=1)

    code = int(_code_column(isolation)[0])
    if not (np.all(_code_column(best_table) == code) and int(_code_column(noise)[0]) == code):
        raise MeasurementError("the deck's isolation, S11 and noise runs are not at one code")
    # the antenna's available power comes from its own resistance
    r_ant = np.real(isolation["ant_resistance"][0])
    iso = relative_isolation_db(isolation["vrx_ant"][0], isolation["vrx_tx"][0], 1.0, r_ant, 1.0, R_TX)

    frequency = np.real(best_table["frequency"])
    carrier = np.argmin(np.abs(frequency - CARRIER))
    if abs(frequency[carrier] - CARRIER) > 1e6:
        raise MeasurementError(f"no {CARRIER / 1e9:g} GHz point in the S11 sweep")
    gamma = reflection(best_table["v(ant)"], best_table["iant"], R_ANT)
    return {
        "iso_db": float(iso),
        "gain_db": transducer_gain_db(best_table["vout"][carrier], R_LOAD, 1.0, R_ANT),
        "nf_db": noise_figure_db(np.real(noise["inoise_spectrum"][0]), R_ANT),
        "s11_db": 20 * np.log10(np.max(np.abs(gamma))),
        "code": code,
    }


def rx_stab(folder):
    """Stability of the whole receiver at the one code that the deck ran."""
    table = read_table(os.path.join(folder, "rx_stab.txt"), min_rows=20)
    common = read_table(os.path.join(folder, "rx_stab_common.txt"), min_rows=10)
    drives = _code_column(table, "drives")
    ports = []
    for drive in range(2):
        pick = drives == drive
        if not np.any(pick):
            raise MeasurementError(f"rx_stab.txt has no drive {drive}")
        v2 = table["v(outp)"][pick] - table["v(outn)"][pick]
        i2 = (table["i2p"][pick] - table["i2n"][pick]) / 2
        ports.append((table["v(ant)"][pick], table["i1"][pick], v2, i2))
    if len(ports[0][0]) != len(ports[1][0]):
        raise MeasurementError("the two drives differ in length")
    mu_worst = float(np.min(edwards_sinsky_mu(two_port_s(ports[0], ports[1], (R_ANT, R_LOAD)))))

    # one output's impedance, ANT terminated
    zout = ports[1][2] / ports[1][3] / 2

    # both outputs together against 25 ohm
    v_common = (common["v(outp)"] + common["v(outn)"]) / 2
    i_common = common["i2p"] + common["i2n"]
    cm_worst = float(np.min(1 / np.abs(reflection(v_common, i_common, R_LOAD / 4))))
    return {
        "mu_min": min(mu_worst, cm_worst),
        "mu_differential_min": mu_worst,
        "cm_inverse_reflection_min": cm_worst,
        "zout_re_min_ohm": float(np.min(np.real(zout))),
    }


def _envelope(table):
    t = np.real(table["time"])
    v = np.real(table["v(outp)"] - table["v(outn)"])
    return peak_envelope(t, v, CARRIER)


def _falling_edge(t, v):
    middle = (np.max(v) + np.min(v)) / 2
    high = np.flatnonzero(v > middle)
    if len(high) == 0 or high[-1] + 1 >= len(v) or np.max(v) - np.min(v) < 0.5:
        raise MeasurementError("no power-down release found in v(pd)")
    k = high[-1]
    return t[k] + (t[k + 1] - t[k]) * (v[k] - middle) / (v[k] - v[k + 1])


def _source_amplitude(table, name):
    t = np.real(table["time"])
    settled = t > t[-1] / 2
    return (np.max(np.real(table[name][settled])) - np.min(np.real(table[name][settled]))) / 2


def cascode_vce_release_max(t, vce, ct, t_release):
    """Largest cascode Vce after the release, once the input devices conduct.

    The window opens when CT first comes within CT_ONSET_V of its level at the
    end of the run, and runs to the end. Before that the input devices carry
    almost no current, and the cascodes still hold the power-down Vce.
    """
    t, vce, ct = (np.real(np.asarray(values, dtype=complex)) for values in (t, vce, ct))
    if not (t.shape == vce.shape == ct.shape) or t.size < 2:
        raise MeasurementError("cascode Vce, CT and time differ in shape")
    after = np.flatnonzero(t > t_release)
    if after.size == 0 or abs(ct[after[0]] - ct[-1]) <= CT_ONSET_V:
        raise MeasurementError(f"CT does not move by {CT_ONSET_V:g} V after the release")
    near = after[np.abs(ct[after] - ct[-1]) <= CT_ONSET_V]
    if t[-1] - t[near[0]] < CT_SETTLED_S:
        raise MeasurementError(f"CT comes near its final level only in the last "
                               f"{CT_SETTLED_S * 1e9:g} ns of the run")
    return float(np.max(vce[near[0]:]))


def rx_settle(folder):
    reference = read_table(os.path.join(folder, "rx_settle_reference.txt"), min_rows=1000)
    release = read_table(os.path.join(folder, "rx_settle_release.txt"), min_rows=1000)
    cascode = read_table(os.path.join(folder, "rx_settle_cascode.txt"), min_rows=1000)

    t_reference, env_reference = _envelope(reference)
    final = final_level(t_reference, env_reference, t_reference[-1] - 10e-9, t_reference[-1])
    emf = _source_amplitude(reference, "v(ant_source)")

    t_release, env_release = _envelope(release)
    t_pd = _falling_edge(np.real(release["time"]), np.real(release["v(pd)"]))
    settle = settling_time(t_release, env_release, final, t_pd)
    tail = final_level(t_release, env_release, t_release[-1] - 10e-9, t_release[-1])

    # a common-mode oscillation cancels in V(OUTP, OUTN), so look for it in the sum
    t = np.real(release["time"])
    common = np.real(release["v(outp)"] + release["v(outn)"])
    oscillating, amplitude = sustained_oscillation(t, common, t[-1] - 20e-9, 0.1 * final)
    if oscillating:
        raise MeasurementError(f"V(OUTP) + V(OUTN) oscillates with {amplitude * 1e3:.1f} mV peak "
                               f"at the end of the release run")

    vce = np.maximum(np.real(cascode["v(xdut.xrx.xamplifier.cp_pin)"] - cascode["v(xdut.xrx.xamplifier.xlna.xp)"]),
                     np.real(cascode["v(xdut.xrx.xamplifier.cn_pin)"] - cascode["v(xdut.xrx.xamplifier.xlna.xn)"]))
    return {
        "settle_ns": settle * 1e9,
        "gain_db": transducer_gain_db(final, R_LOAD, emf, R_ANT),
        "tail_error_db": 20 * np.log10(tail / final),
        "cm_peak_mv": amplitude * 1e3,
        "cascode_vce_release_max_v": cascode_vce_release_max(
            cascode["time"], vce, cascode["v(xdut.ct)"], t_pd),
    }


BIAS_LOOPS = ("ct", "vsink")


def _tian_loop(folder, loop):
    voltage = read_table(os.path.join(folder, f"bias_loop_{loop}_voltage.txt"), min_rows=50)
    current = read_table(os.path.join(folder, f"bias_loop_{loop}_current.txt"), min_rows=50)
    f = np.real(voltage["frequency"])
    if not np.array_equal(f, np.real(current["frequency"])):
        raise MeasurementError(f"the two Tian runs of the {loop} loop use different frequencies")
    return f, loop_gain(voltage["node"], voltage["probe_current"],
                        current["node"], current["probe_current"])


def bias_loop(folder):
    loops = {}
    for loop in BIAS_LOOPS:
        f, gain = _tian_loop(folder, loop)
        loops[f"{loop}_pm_deg"] = phase_margin_deg(f, gain)
        loops[f"{loop}_unity_gain_mhz"] = unity_gain_frequency(f, gain) / 1e6
        loops[f"{loop}_dc_loop_gain_db"] = 20 * np.log10(np.abs(gain[0]))
    return {"pm_deg": min(loops[f"{loop}_pm_deg"] for loop in BIAS_LOOPS), **loops}


def two_tone(table, node, tones, window):
    t = np.real(table["time"])
    return tone_amplitudes(t, np.real(table[node]), tones, *window)


def rx_ip3(folder):
    table = read_table(os.path.join(folder, "rx_ip3.txt"), min_rows=1000)
    t = np.real(table["time"])
    low, high = CARRIER, CARRIER + IP3_SPACING
    window = (t[-1] - 5e-9, t[-1])
    emf = tone_amplitudes(t, np.real(table["v(ant_source)"]), [low, high], *window)
    out = tone_amplitudes(t, np.real(table["v(outp)"] - table["v(outn)"]),
                          [low, high, 2 * low - high, 2 * high - low], *window)
    p_in_dbm = 10 * np.log10(emf[0] ** 2 / (8 * R_ANT) / 1e-3)
    fundamental = (out[0] + out[1]) / 2
    intermod = max(out[2], out[3])
    return {
        "iip3_dbm": iip3_dbm(p_in_dbm, fundamental, intermod),
        "tone_dbm": p_in_dbm,
        "gain_db": transducer_gain_db(fundamental, R_LOAD, emf[0], R_ANT),
    }


def _core_waveforms(table, rows):
    voltage = {"VSS": 0.0}
    for net, column in CORE_PORTS.items():
        voltage[net] = np.real(table[column][rows])
    prefix = "v(xdut.xcore.xcore."
    for column in table:
        if column.lower().startswith(prefix):
            voltage[column[len(prefix):-1]] = np.real(table[column][rows])
    return voltage


def bank_stress(folder):
    codes_table = read_table(os.path.join(folder, "bank_stress_codes.txt"), rows=CODES)
    transients = read_table(os.path.join(folder, "bank_stress_tran.txt"), min_rows=100)

    codes = _code_column(codes_table)
    gamma = reflection(codes_table["v(bal)"], codes_table["current"], R_BAL)
    matched = best_code(codes, -np.abs(gamma))

    runs = _code_column(transients)
    drives = np.real(transients["drives"])
    deck_codes = list(dict.fromkeys(runs))
    if len(deck_codes) != 2 or deck_codes[1] != 0:
        raise MeasurementError(f"expected runs at the 50 ohm code and at code 0, found codes {deck_codes}")
    if deck_codes[0] != matched:
        raise MeasurementError(f"the deck stressed code {deck_codes[0]}, but code {matched} reflects least")

    devices = mos_devices(CORE_SCHEMATIC, "balance_core")
    rating_bal = TX_RATING_DBM - TX_TO_BAL_DB
    figures = {"code": matched, "gamma_code": float(np.abs(gamma[codes == matched][0]))}
    worst = {}
    notes = []
    highest = []
    for code, label in ((matched, "code"), (0, "off")):
        levels = sorted(set(drives[runs == code]))
        if rating_bal not in levels:
            raise MeasurementError(f"no run at {rating_bal:g} dBm at code {code}")
        level_peaks = []
        for level in levels:
            rows = (runs == code) & (drives == level)
            if np.count_nonzero(rows) < 100:
                raise MeasurementError(f"the run at {level:g} dBm at code {code} has too few points")
            peak = worst_pair(pair_peaks(devices, _core_waveforms(transients, rows)))
            level_peaks.append(peak)
            if level == rating_bal:
                worst[label] = peak
        level_max, bracketed = highest_level_dbm(levels, [peak[0] for peak in level_peaks], PAIR_LIMIT_V)
        first_beyond = next((peak for peak in level_peaks if peak[0] > PAIR_LIMIT_V), level_peaks[-1])
        highest.append((level_max + TX_TO_BAL_DB, bracketed, code, first_beyond))
        figures[f"vpair_{label}_v"] = worst[label][0]

    figures["vpair_max_v"] = max(worst["code"][0], worst["off"][0])
    tx_max, bracketed, code, limiting = min(highest, key=lambda item: item[0])
    figures["tx_max_dbm"] = tx_max
    for label, (peak, name, (first, second)) in worst.items():
        notes.append(f"at +{TX_RATING_DBM:g} dBm TX, code {matched if label == 'code' else 0}: "
                     f"largest pair {peak:.3f} V, {name} {first} to {second}")
    bound = "" if bracketed else ", the top of the sweep"
    notes.append(f"highest TX power within {PAIR_LIMIT_V:g} V: {tx_max:.2f} dBm{bound}, "
                 f"limited by {limiting[1]} {limiting[2][0]} to {limiting[2][1]} at code {code}")
    figures["notes"] = notes
    return figures


def core_bank(folder):
    from arlet.banks import bank_codes

    figures = {}
    for prefix in ("", "bare_"):
        for bank, values in zip((1, 2), bank_codes(folder, prefix=prefix)):
            step, code = largest_step_lsb(values)
            figures[f"{prefix}c{bank}_step_max_lsb"] = step
            figures[f"{prefix}c{bank}_step_max_code"] = code
    return figures


BENCHES = {"rx_ac": rx_ac, "rx_stab": rx_stab, "rx_settle": rx_settle,
           "bias_loop": bias_loop, "rx_ip3": rx_ip3, "bank_stress": bank_stress,
           "core_bank": core_bank}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m arlet.post {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("arlet.post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasurementError as error:
        print(f"arlet.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for note in figures.pop("notes", []):
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
