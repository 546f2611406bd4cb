"""Touchstone files of the receiver at each corner's best code.

    python3 -m arlet.touchstone

Runs rx_stab at every corner of signoff/arlet.toml. Its composed search
writes the two-port from ANT to the differential output, 1 to 100 GHz, at the
corner's best code, and this copies each to build/touchstone/arlet_rx_CORNER.s2p.
"""

import os
import shutil
import sys

import skrf

from arlet.decks import ROOT, config_corners, signoff_sim
from arlet.errors import MeasurementError
from arlet.receiver import TOUCHSTONE

CONFIG = "signoff/arlet.toml"
OUT = os.path.join("build", "touchstone")


def main():
    for corner in config_corners(CONFIG):
        out = os.path.join(OUT, "runs", corner)
        shutil.rmtree(os.path.join(ROOT, out), ignore_errors=True)
        _, _, folder, values = signoff_sim(CONFIG, "rx_stab", corner, out, ("code", "mu_min"))
        source = os.path.join(folder, TOUCHSTONE)
        target = os.path.join(ROOT, OUT, f"arlet_rx_{corner}.s2p")
        network = skrf.Network(source)
        if network.nports != 2 or network.f[0] > 1.01e9 or network.f[-1] < 0.99e11:
            raise MeasurementError(f"{source} is not a two-port from 1 to 100 GHz")
        shutil.copyfile(source, target)
        print(f"{target}: code {int(values['code'])}, mu_min {values['mu_min']:.3g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"arlet.touchstone: {error}", file=sys.stderr)
        sys.exit(1)
