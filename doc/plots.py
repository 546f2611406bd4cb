"""Draws the PNG plots in doc/ from the tables of a sign-off run and of the records.

    python3 doc/plots.py run RX_AC_FOLDER RX_SETTLE_FOLDER SOURCE
    python3 doc/plots.py model MODEL_FOLDER SOURCE
    python3 doc/plots.py records SOURCE

The folders are run folders at one corner, for example
build/signoff/arlet/spec/rx_ac/tt, and SOURCE says what the balance network was
in that run (schematic or extracted). records reads build/records, where
make record-vswr and make record-compression leave their runs. Each plot names
its corner and its source.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from arlet.envelope import final_level, peak_envelope  # noqa: E402
from arlet.constants import CARRIER, R_ANT, R_LOAD  # noqa: E402
from arlet.post import _falling_edge  # noqa: E402
from arlet.decks import config_corners  # noqa: E402
from arlet.receiver import composed_isolation  # noqa: E402
from arlet.records import (ANTENNA_POINTS, TRANSISTOR_POWERS_DBM,  # noqa: E402
                           TX_POWERS_DBM, compression_gains, transistor_compression_gains,
                           vswr_rows)
from arlet.rf import noise_figure_db, transducer_gain_db  # noqa: E402
from arlet.spicedata import read_table  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def corner_of(folder):
    return os.path.basename(os.path.normpath(folder))


def isolation_map(folder, source):
    iso = composed_isolation(folder)
    codes = np.arange(iso.size)
    grid = np.full((16, 16), np.nan)
    grid[codes >> 4, codes & 15] = iso
    figure, axes = plt.subplots(figsize=(5.2, 4.2))
    image = axes.imshow(grid, origin="lower", cmap="viridis", vmin=0, vmax=40)
    best = np.unravel_index(np.nanargmax(grid), grid.shape)
    axes.plot(best[1], best[0], "r+", markersize=12)
    axes.set_xlabel("C1 bank code, B[3:0]")
    axes.set_ylabel("C2 bank code, B[7:4]")
    axes.set_title(f"Composed isolation at 28 GHz, 50 ohm antenna ({corner_of(folder)}, {source})", fontsize=9)
    figure.colorbar(image, label="isolation (dB)")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "isolation_map.png"), dpi=100)


def settling(folder, source):
    release = read_table(os.path.join(folder, "rx_settle_release.txt"), min_rows=1000)
    reference = read_table(os.path.join(folder, "rx_settle_reference.txt"), min_rows=1000)
    t = np.real(release["time"])
    times, envelope = peak_envelope(t, np.real(release["v(outp)"] - release["v(outn)"]), CARRIER)
    t_ref = np.real(reference["time"])
    times_ref, env_ref = peak_envelope(t_ref, np.real(reference["v(outp)"] - reference["v(outn)"]), CARRIER)
    final = final_level(times_ref, env_ref, times_ref[-1] - 10e-9, times_ref[-1])
    t_pd = _falling_edge(t, np.real(release["v(pd)"]))
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    axes.plot((times - t_pd) * 1e9, 20 * np.log10(envelope / final), lw=0.8)
    axes.axhspan(-1, 1, color="tab:green", alpha=0.15, label="+-1 dB of final")
    axes.axvline(50, color="tab:red", lw=0.8, label="50 ns limit")
    axes.set_xlim(-5, 145)
    axes.set_ylim(-12, 4)
    axes.set_xlabel("time after PD falls (ns)")
    axes.set_ylabel("output envelope (dB)")
    axes.set_title(f"Power-down release, -40 dBm tone ({corner_of(folder)}, {source})", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "settling.png"), dpi=100)


def gain_and_noise(folder, source):
    """Gain and noise figure from 26 to 30 GHz, transistors and model, from the model bench."""
    figure, (gain_axes, noise_axes) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for prefix, label, style in (("model_receiver", "transistors", "-"), ("model_rx", "model", "--")):
        ant = read_table(os.path.join(folder, f"{prefix}_ant.txt"), rows=9)
        noise = read_table(os.path.join(folder, f"{prefix}_noise.txt"), rows=9)
        f = np.real(ant["frequency"]) / 1e9
        gain = [transducer_gain_db(v, R_LOAD, 1.0, R_ANT) for v in ant["vout"]]
        nf = noise_figure_db(np.real(noise["inoise_spectrum"]), R_ANT)
        gain_axes.plot(f, gain, style, label=label)
        noise_axes.plot(f, nf, style, label=label)
    gain_axes.axhline(7, color="tab:red", lw=0.8)
    noise_axes.axhline(9, color="tab:red", lw=0.8)
    gain_axes.set_ylabel("ANT-to-output gain (dB)")
    noise_axes.set_ylabel("noise figure (dB)")
    for axes in (gain_axes, noise_axes):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle(f"Best code, 50 ohm antenna ({corner_of(folder)}, {source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "gain_noise.png"), dpi=100)


def vswr_circle(source):
    figure, axes = plt.subplots(figsize=(5.2, 3.4))
    angles = 360.0 * np.arange(ANTENNA_POINTS) / ANTENNA_POINTS
    for corner in config_corners("signoff/arlet.toml"):
        rows = vswr_rows(corner)
        axes.plot(angles, [row[3] for row in rows], "o-", ms=3, label=corner)
    axes.axhline(25, color="tab:red", lw=0.8, label="25 dB limit")
    axes.set_ylim(20, None)
    axes.set_xlabel("antenna reflection angle, VSWR 1.3 (degrees)")
    axes.set_ylabel("isolation at best code (dB)")
    axes.set_title(f"Isolation over the VSWR 1.3 circle, model ({source} core)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "vswr_isolation.png"), dpi=100)


def compression(source):
    figure, axes = plt.subplots(figsize=(5.2, 3.4))
    # ss_cold and ff_cold nearly coincide, so each corner has its own line style
    for corner, style in zip(config_corners("signoff/arlet.toml"), ("o-", "s--", "^-", "v:")):
        gains = compression_gains(corner)
        axes.plot(TX_POWERS_DBM, gains - gains[0], style, ms=3, label=f"model, {corner}")
    measured = transistor_compression_gains()
    model_tt = compression_gains("tt")
    axes.plot(TRANSISTOR_POWERS_DBM, measured - measured[0], "ks", ms=5, mfc="none",
              label="transistors, tt")
    axes.set_xlabel("TX power (dBm)")
    axes.set_ylabel("RX gain change (dB)")
    axes.set_title(f"RX gain against TX power, ANT at -50 dBm ({source} core)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_ylim(min(-3, float(np.min(model_tt - model_tt[0])) - 0.5), 0.5)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "compression.png"), dpi=100)


if __name__ == "__main__":
    command = sys.argv[1] if len(sys.argv) > 1 else ""
    source = sys.argv[-1]
    if source not in ("schematic", "extracted") or (command, len(sys.argv)) not in (
            ("run", 5), ("model", 4), ("records", 3)):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    if command == "run":
        isolation_map(sys.argv[2], source)
        settling(sys.argv[3], source)
    elif command == "model":
        gain_and_noise(sys.argv[2], source)
    else:
        vswr_circle(source)
        compression(source)
