"""The duplex bench: the 256-code search, then the full-duplex two-tone transient at its code."""

import os

import numpy as np

from arlet.decks import run_command, simulate, spiceinit
from arlet.errors import MeasurementError
from arlet.post import ANT_OFFSET, CARRIER, R_ANT, R_LOAD, R_TX, rx_ac
from arlet.rf import transducer_gain_db
from arlet.spicedata import read_table
from arlet.tones import tone_amplitudes

TX_TONE = CARRIER
ANT_TONE = CARRIER + ANT_OFFSET
WINDOW = 8e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    spiceinit(folder)

    simulate(folder, "search", "rx_ac.sp")
    code = rx_ac(folder)["code"]

    simulate(folder, "transient", "duplex.sp", f".param code={code}\n")
    table = read_table(os.path.join(folder, "duplex.txt"), min_rows=1000)
    t = np.real(table["time"])
    window = (t[-1] - WINDOW, t[-1])
    tones = [TX_TONE, ANT_TONE]
    v_rx = np.real(table["v(xdut.xrx.rxp)"] - table["v(xdut.xrx.rxn)"])
    rx_tx, rx_ant = tone_amplitudes(t, v_rx, tones, *window)
    out_ant = tone_amplitudes(t, np.real(table["v(outp)"] - table["v(outn)"]), tones, *window)[1]
    emf_tx = tone_amplitudes(t, np.real(table["v(tx_source)"]), tones, *window)[0]
    emf_ant = tone_amplitudes(t, np.real(table["v(ant_source)"]), tones, *window)[1]

    # both tones scaled to equal available power
    iso = 20 * np.log10((rx_ant / emf_ant * np.sqrt(8 * R_ANT)) / (rx_tx / emf_tx * np.sqrt(8 * R_TX)))
    print(f"code = {code}")
    print(f"iso_db = {iso:.6g}")
    print(f"gain_db = {transducer_gain_db(out_ant, R_LOAD, emf_ant, R_ANT):.6g}")


if __name__ == "__main__":
    run_command("duplex", main)
