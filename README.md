# arlet-duplex

arlet-duplex is the receive half of an electrical balance duplexer for a 28 GHz
full-duplex transceiver on IHP SG13G2. The PA drives the centre tap of a lumped
hybrid transformer, the antenna hangs on one end of the primary and a tunable pi
balance network on the other. When the balance network mimics the antenna, the
TX currents in the two primary halves cancel in the secondary, and the receive
signal reaches a differential npn13G2 cascode LNA and an emitter-follower buffer
that drives the 100 ohm mixer input. A bias cell with power-down and a latched
fast-charge path sets the LNA through a replica of its input device. The balance
network and its drivers form the drawn core, balance_core, and every isolation
row signs off its extracted netlist.

```
                 TX (PA, 25 ohm)
                       |
 ANT --[110 fF]-- Lp1 -+- Lp2 --[110 fF]-- BAL ----+---------------+
                 :  hybrid, k = 0.75, Q = 12 :      |               |
 LNA input  RXP --- Ls1 --+-- Ls2 --- RXN     8.3 pH strip     Lser 190 pH
            |          CT (LNA base bias)           |               |
            |                                    C1 bank       8.6 pH strip
            |                                                       |
            |                                        C2 bank and 50 ohm rppd to VSS
            |                       (banks, drivers and termination: balance_core, drawn)
  lna: npn13G2 cascode pair, 200 ohm tank loads
            |
  buffer: emitter followers, 27 ohm series --> OUTP/OUTN (100 ohm differential)

  bias: IREF mirrors, replica and beta helper --> CT, VCAS, VSINK; PD level shifter
```

## Results

The figures come from `.ci/run` on a clean clone of commit 075bd98, which ran
`signoff run` on both configurations. Every receiver bench in `signoff/arlet.toml` simulated
balance_core's extracted view (`make extracted`: Magic's extraction with each RF
switch merged back into one device with its finger count, rfmode = 1 and
pre_layout = 0) with lna, buffer and bias as schematics. signoff's table calls
those rows "met on the schematic" because the three other blocks are schematics,
while each run's cells file opens with "balance_core, extracted by the project".
`bank_stress` ran on the extracted core alone in `signoff/balance_core.toml`,
which also passed DRC, LVS and extraction. Power-down current runs every corner
at 85 C and counts the reference generator, and the HBT Vce row every corner at
2.625 V and at both -20 C and 85 C (the worse is shown). A corner column holds
the worst value at that corner.

| figure | limit | source | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| ANT-to-RX gain | at least 7 dB | extracted core | 11.2 | 10.3 | 9.41 | 12.4 |
| noise figure | at most 9 dB | extracted core | 6.17 | 6.26 | 7.60 | 5.22 |
| ANT S11, 27 to 29 GHz | at most -8 dB | extracted core | -19.3 | -17.4 | -17.5 | -24.7 |
| TX-to-RX isolation, best code | at least 25 dB | extracted core | 39.5 | 29.2 | 30.6 | 31.3 |
| best code (edge distance, LSB) | at least 2 LSB from a bank end | extracted core | 132 (4) | 115 (3) | 131 (3) | 132 (4) |
| settling after power-down | at most 50 ns | extracted core | 7.93 | 10.3 | 9.83 | 6.67 |
| transient gain | at least 7 dB | extracted core | 12.2 | 11.6 | 10.5 | 13.5 |
| power-down current at 85 C | at most 10 uA | extracted core | 1.22 | 0.918 | 0.918 | 1.80 |
| largest HBT Vce, 2.625 V, -20 / 85 C | at most 1.5 V | extracted core | 1.33 | 1.40 | 1.40 | 1.34 |
| least mu, 1 to 100 GHz, all codes | at least 1 | extracted core | 2.18 | 2.14 | 2.02 | 2.43 |
| bias loop phase margin | at least 45 deg | extracted core | 65.2 | 68.7 | 69.7 | 63.4 |
| IIP3 (stretch) | at least -12 dBm | extracted core | 0.262 | 0.581 | 1.15 | -0.698 |
| bank terminal-pair voltage at +10 dBm TX | at most 1.6 V | extracted core alone | 1.42 | 1.37 | 1.38 | 1.44 |
| highest TX power within 1.6 V (printed) | | extracted core alone | 12.3 | 12.8 | 12.8 | 12.1 |
| isolation, 10 mismatch samples at tt, least | at least 25 dB | extracted core | 39.0 | | | |
| active power at tt | at most 60 mW | extracted core | 44.6 | | | |
| full-duplex isolation at tt (two-tone transient) | at least 25 dB | extracted core | 39.3 | | | |

The TX port is rated at +10 dBm. At that power the largest pair of any bank
device is the drain to body of the C1 MSB's switch (XSW3), at the 50 ohm code,
and it reaches 1.6 V between +12.1 and +12.8 dBm. The thesis "Ka-band Full
Duplex System with Electrical Balance Duplexer" aims at +15 dBm (Section 3.2),
which this bank does not reach. In power-down the start latch re-arms at every
corner (rx_pd's latch_armed). The core's bounding box is 162.5 by 145.6 um,
23 653 um2.

![balance_core layout](doc/balance_core_layout.png)

`doc/balance_core_layout.png` is the drawn core, from `doc/layout_plot.py` on
`build/layout/balance_core.gds`. `doc/isolation_map.png` shows the isolation of
all 256 codes at tt and `doc/settling.png` the output envelope after power-down
is released at tt. Both were drawn by `doc/plots.py` from the tt run folders of
that CI run (extracted core).

The records too long for CI are under `doc/records/`. `coverage.rst` holds rx_ac
at eight antennas on the VSWR 1.3 circle at tt, ss_cold and ss_hot on the
extracted core: all 24 cases met, with the best code at least 2 LSB from every
bank end. `crossed_corners.rst` holds each block's shortest benches at four
corners outside the locked set. Every value met its limit except at ff, 85 C
and 2.375 V, where settling and transient gain have no figure (see
`doc/failures.rst`). `bank_steps.rst` holds the banks' largest code step with
the layout's route inductance added, 1.21 LSB.

The model row (`model_gain`) has no figure yet, because the Verilog-A model is
not built. The run of `signoff/arlet.toml` ended SIGNOFF OPEN with it as the one
open row, and that of `signoff/balance_core.toml` ended SIGNOFF PASS.

Only SIGNOFF PASS is signed off. Until then, `signoff/pending` lists every row
that is not met and every part of the specification that is not built, each with
its reason and best figure.

## Pins

| pin | kind | domain | function |
|---|---|---|---|
| TX | RF input | | PA output, hybrid primary centre tap |
| ANT | RF | | antenna, 50 ohm |
| OUTP, OUTN | RF output | 2.5 V | to the mixer, 100 ohm differential |
| B0 to B3 | digital input | 1.2 V | C1 bank on BAL, 1 puts the capacitor in |
| B4 to B7 | digital input | 1.2 V | C2 bank on the termination side |
| PD | digital input | 1.2 V | power-down, active high |
| IREF | bias input | 2.5 V | 100 uA reference current sourced into the pin; in power-down the pin opens and draws nothing |
| VDD, VDD12, VSS | supplies | | 2.5 V +-5 %, 1.2 V +-5 %, ground |

## Commands

```
make main    # the receiver at tt: best code, isolation, gain, noise figure, S11
make test    # unit tests, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first, and both build
the drawn core and its extracted view before they simulate. The project needs
the `signoff` sign-off tool, ngspice 45, Magic, KLayout's Python module and the
IHP SG13G2 kit under `$PDK_ROOT`; `.ci/run` is the whole CI job. Only SIGNOFF
PASS is signed off.

| target | what it makes |
|---|---|
| `make layout` | `build/layout/balance_core.gds` from `layout/balance_core.tcl`, and the strip and route inductance estimates |
| `make extracted` | `build/extracted/balance_core_rf.spice`, the view of balance_core that signs off |
| `make coverage` | `doc/records/coverage.rst`, rx_ac at eight antennas on the VSWR 1.3 circle (about an hour on 8 cores) |
| `make crossed` | `doc/records/crossed_corners.rst`, each block's shortest benches at crossed corners |
| `make bank-steps` | `doc/records/bank_steps.rst`, the banks' largest code step with the route inductance |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: `balance_core`, `lna`, `bias`, `buffer`, the lumped `passives` and the top level `arlet_rx` with the balance network's strips and Lser |
| `layout/` | `balance_core.tcl`, the Magic script of the drawn core, the GDS fix-up of its resistor layers, and `rf_view.py`, which writes the extracted view that signs off |
| `benches/` | ngspice decks, one a sign-off bench, with the sources and loads they share (`sources.spice`, and `controls.spice` for the supplies, reference generator, power-down and code), `core_bank.sp` and `code_change.sp` for the banks alone, and `crossed/`, configurations with corners outside the locked set |
| `arlet/` | measurement code: tables, S-parameters, isolation, noise figure, best code, envelope, tones, Tian loop gain, terminal-pair stress, bank steps, and the coverage and crossed-corner records |
| `tests/` | unit tests; `tests/cases/` holds the inputs written here and `tests/faults/` the planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | design review table, design failures, records and plots |

## CPU time

CPU time of one run of each bench at tt with the extracted core (user plus
system, ngspice and post script together), measured with `/usr/bin/time` on
`signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`, with up to ten benches
running at once on 8 cores:

| bench | configuration | CPU (s) | runs in one CI sign-off |
|---|---|---|---|
| rx_ac | arlet | 544 | 14 (four corners, ten mismatch samples) |
| duplex | arlet | 608 | 1 |
| rx_settle | arlet | 408 | 4 |
| rx_stab | arlet | 183 | 4 |
| bank_stress | balance_core | 325 | 4 |
| rx_ip3 | arlet | 77 | 4 |
| rx_dc | arlet | 29 | 8 (two temperatures) |
| rx_pd | arlet | 19 | 8 (with the planted fault's rerun) |
| rx_power | arlet | 12 | 1 |
| bias_loop | arlet | 9 | 4 |

Drawing the core and building its extracted view (`make extracted`) takes 6 s.
Most of the time of `rx_ac`, `rx_stab`, `rx_settle` and `duplex` goes into gmin
stepping, because direct Newton does not converge on the bias cell's operating
point. `.ci/run` on a clean clone, with both configurations signing off side by
side on 8 cores, took 1593 s (27 minutes) of wall time and 9 505 s (158 minutes)
of user CPU in the run that made the results above. The wall time varies from
run to run. Four runs of the same circuit took 1593 s, 1829 s, 1991 s and
2338 s, and three of them were over the 30-minute aim. The fix is the operating
point of the bias cell, which is the next work on the design.

The IIP3 figures moved by up to 0.16 dB (at ss_hot) between those runs when only
the order of the bench's source lines changed. The third-order products sit
about 60 dB under the tones, where the transient's numerical error shows, so we
read IIP3 to about 0.2 dB.
