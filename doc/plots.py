"""Draws the PNG plots in doc/ from the tables of a sign-off run.

    python3 doc/plots.py RX_AC_FOLDER RX_SETTLE_FOLDER SOURCE

The folders are the run folders of rx_ac and rx_settle at one corner, for
example build/signoff/arlet/spec/rx_ac/tt, and SOURCE says what the balance
network was in that run (schematic or extracted). Each plot names its corner
and its source.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from arlet.envelope import final_level, peak_envelope  # noqa: E402
from arlet.post import CARRIER, R_TX, _falling_edge  # noqa: E402
from arlet.rf import relative_isolation_db  # noqa: E402
from arlet.spicedata import read_table  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def corner_of(folder):
    return os.path.basename(os.path.normpath(folder))


def isolation_map(folder, source):
    table = read_table(os.path.join(folder, "rx_ac_codes.txt"), rows=256)
    codes = np.rint(np.real(table["codes"])).astype(int)
    r_ant = np.real(table["ant_resistance"])
    iso = relative_isolation_db(table["vrx_ant"], table["vrx_tx"], 1.0, r_ant, 1.0, R_TX)
    grid = np.full((16, 16), np.nan)
    grid[codes >> 4, codes & 15] = iso
    figure, axes = plt.subplots(figsize=(5.2, 4.2))
    image = axes.imshow(grid, origin="lower", cmap="viridis", vmin=0, vmax=40)
    best = np.unravel_index(np.nanargmax(grid), grid.shape)
    axes.plot(best[1], best[0], "r+", markersize=12)
    axes.set_xlabel("C1 bank code, B[3:0]")
    axes.set_ylabel("C2 bank code, B[7:4]")
    axes.set_title(f"Isolation at 28 GHz, 50 ohm antenna ({corner_of(folder)}, {source})", fontsize=9)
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


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[3] not in ("schematic", "extracted"):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    isolation_map(sys.argv[1], sys.argv[3])
    settling(sys.argv[2], sys.argv[3])
