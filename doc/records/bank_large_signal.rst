Z_BAL under a large TX drive
============================

The balance network mirrors the antenna at the hybrid's BAL end, so a change of its
impedance under the TX drive unbalances the hybrid. This record shows how far Z_BAL,
the impedance into BAL of balance_network, moves from its small-signal value as the
TX power rises, at the receiver's best code at tt and ss_hot.

Written by ``make record-bank`` (``arlet/bank_record.py``), which ran::

    python3 -m arlet.bank_record --out build/h3/record_bank

Every figure here comes from balance_core's extracted layout
(``build/extracted/balance_core_rf.spice`` from ``make extracted``), simulated inside
balance_network with its strips and Lser. Each run's cells file was checked for it.

We drive BAL from 50 ohm at 28 GHz. The hybrid gives BAL 3 dB less than the TX
port, so a TX power P is P - 3 dBm available at BAL. Large-signal Z_BAL is the fundamental
of V(BAL) over that of the current into BAL, a single-bin DFT over the last 2 ns (56 cycles)
of a transient of 3 ns with Gear steps of at most 0.1 ps. Small-signal Z_BAL comes
from an AC run at the same code. Both reflection coefficients are against 50 ohm, and delta
Gamma is their difference. Drift is the difference between the Gamma of the first and
second half of the window, which shows how far a run still moves.

The sweep takes -10, -5, 0, +5, +10, +15 dBm TX, then 4 bisections
of the first step that crosses 0.05, where one does. The threshold is interpolated
linearly in dBm between the two runs around that crossing. Where no run crosses, the
threshold lies above the sweep, and where the lowest run already does, below it. The
sections below give each corner's runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Small-signal Z_BAL (ohm)
     - Small-signal Gamma
     - TX power for abs(delta Gamma) above 0.05
   * - tt
     - 132
     - 50.08 - j1.70
     - 0.0170 at -86.3 deg
     - above +15.0 dBm (0.0111 there)
   * - ss_hot
     - 131
     - 50.27 + j4.61
     - 0.0460 at 84.0 deg
     - above +15.0 dBm (0.0411 there)

tt
--

The code is 132 (C1 4, C2 8), the receiver's best code from rx_ac at tt::

    signoff sim signoff/arlet.toml rx_ac --corner tt --samples 0 -j 1 --out build/h3/record_bank/rx_ac_tt

which reported: Not a sign-off. Schematic of lna, buffer, bias; runs in build/h3/record_bank/rx_ac_tt/spec

Small-signal Z_BAL is 50.08 - j1.70 ohm, a reflection coefficient of 0.0170 at -86.3 deg.

Each TX power P ran as::

    signoff sim signoff/balance_core.toml bank_large_signal --corner tt --samples 0 -j 1 --at code=132 --at tx_dbm=P --out build/h3/record_bank/tt/tx_P

and signoff reported for each run: Not a sign-off. Extracted netlists.

.. list-table::
   :header-rows: 1

   * - TX (dBm)
     - BAL available (dBm)
     - Z_BAL (ohm)
     - abs(delta Gamma)
     - Drift
     - Result
   * - -10.00
     - -13.00
     - 50.09 - j1.73
     - 0.0003
     - 0.0000
     - within
   * - -5.00
     - -8.00
     - 50.08 - j1.73
     - 0.0002
     - 0.0000
     - within
   * - +0.00
     - -3.00
     - 50.05 - j1.72
     - 0.0003
     - 0.0000
     - within
   * - +5.00
     - +2.00
     - 49.97 - j1.71
     - 0.0011
     - 0.0001
     - within
   * - +10.00
     - +7.00
     - 49.73 - j1.65
     - 0.0036
     - 0.0002
     - within
   * - +15.00
     - +12.00
     - 49.01 - j1.46
     - 0.0111
     - 0.0005
     - within

The threshold TX power at tt is above +15.0 dBm (0.0111 there).

ss_hot
------

The code is 131 (C1 3, C2 8), the receiver's best code from rx_ac at ss_hot::

    signoff sim signoff/arlet.toml rx_ac --corner ss_hot --samples 0 -j 1 --out build/h3/record_bank/rx_ac_ss_hot

which reported: Not a sign-off. Schematic of lna, buffer, bias; runs in build/h3/record_bank/rx_ac_ss_hot/spec

Small-signal Z_BAL is 50.27 + j4.61 ohm, a reflection coefficient of 0.0460 at 84.0 deg.

Each TX power P ran as::

    signoff sim signoff/balance_core.toml bank_large_signal --corner ss_hot --samples 0 -j 1 --at code=131 --at tx_dbm=P --out build/h3/record_bank/ss_hot/tx_P

and signoff reported for each run: Not a sign-off. Extracted netlists.

.. list-table::
   :header-rows: 1

   * - TX (dBm)
     - BAL available (dBm)
     - Z_BAL (ohm)
     - abs(delta Gamma)
     - Drift
     - Result
   * - -10.00
     - -13.00
     - 50.27 + j4.59
     - 0.0002
     - 0.0000
     - within
   * - -5.00
     - -8.00
     - 50.24 + j4.61
     - 0.0003
     - 0.0000
     - within
   * - +0.00
     - -3.00
     - 50.13 + j4.65
     - 0.0015
     - 0.0000
     - within
   * - +5.00
     - +2.00
     - 49.82 + j4.79
     - 0.0049
     - 0.0001
     - within
   * - +10.00
     - +7.00
     - 48.91 + j5.25
     - 0.0152
     - 0.0004
     - within
   * - +15.00
     - +12.00
     - 46.79 + j6.57
     - 0.0411
     - 0.0013
     - within

The threshold TX power at ss_hot is above +15.0 dBm (0.0411 there).
