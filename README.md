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

The figures come from the schematic (transistor level with estimated wire
loads), in the `signoff run signoff/arlet.toml` of `.ci/run` on a clean clone.
The balance network is not drawn yet, so no figure comes from an extracted
layout. Power-down current runs every corner at 85 C, and the HBT Vce row every
corner at 2.625 V and at both -20 C and 85 C (the worse is shown). A corner
column holds the worst value at that corner.

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ANT-to-RX gain | at least 7 dB | 11 | 10.6 | 9.33 | 12.5 |
| noise figure | at most 9 dB | 6.27 | 6 | 7.63 | 5.17 |
| ANT S11, 27 to 29 GHz | at most -8 dB | -19.2 | -16.7 | -17.5 | -24.9 |
| TX-to-RX isolation, best code | at least 25 dB | 36.1 | 29.4 | 29.4 | 50 |
| best code (edge distance, LSB) | at least 2 LSB from a bank end | 166 (5) | 150 (6) | 181 (4) | 183 (4) |
| settling after power-down | at most 50 ns | 8.34 | 10.4 | 9.86 | 7.4 |
| transient gain | at least 7 dB | 11.4 | 11 | 9.95 | 12.7 |
| power-down current at 85 C | at most 10 uA | 0.0279 | 0.00488 | 0.00488 | 0.149 |
| largest HBT Vce, 2.625 V, -20 / 85 C | at most 1.5 V | 1.32 | 1.4 | 1.4 | 1.36 |
| least mu, 1 to 100 GHz, all codes | at least 1 | 2.18 | 2.14 | 2.02 | 2.42 |
| bias loop phase margin | at least 45 deg | 65.3 | 68.7 | 69.7 | 63.6 |
| IIP3 (stretch) | at least -12 dBm | 0.652 | 0.963 | 1.68 | -0.279 |
| isolation, 10 mismatch samples at tt, least | at least 25 dB | 35.2 | | | |
| active power at tt | at most 60 mW | 43.5 | | | |
| full-duplex isolation at tt (two-tone transient) | at least 25 dB | 36.5 | | | |

`doc/isolation_map.png` shows the isolation of all 256 codes at tt and
`doc/settling.png` the output envelope after power-down is released at tt. Both
were drawn by `doc/plots.py` from the tt run folders of that sign-off run
(schematic).

The model row (`model_gain`) has no figure yet, because the Verilog-A model is
not built. That run ended SIGNOFF OPEN with it as the one open row.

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
| `benches/` | ngspice decks, one a sign-off bench, `core_bank.sp` and `code_change.sp` for the banks alone, and `crossed/`, configurations with corners outside the locked set |
| `arlet/` | measurement code: tables, S-parameters, isolation, noise figure, best code, envelope, tones, Tian loop gain, terminal-pair stress, bank steps, and the coverage and crossed-corner records |
| `tests/` | unit tests; `tests/cases/` holds the inputs written here and `tests/faults/` the planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | design review table, design failures, records and plots |

## CPU time

CPU time of one run of each bench (user plus system, ngspice and post script
together), measured with all nine benches of a corner running at once on 8 cores:

    /usr/bin/time -f "%U %S" signoff sim signoff/arlet.toml BENCH --corner CORNER --samples 0

| bench | tt (s) | ss_cold (s) |
|---|---|---|
| rx_ac | 280 | 114 |
| rx_stab | 312 | 298 |
| rx_settle | 372 | 362 |
| rx_pd | 10 | 12 |
| rx_power | 7 | 15 |
| rx_dc | 41 | 66 |
| bias_loop | 5 | 6 |
| duplex | 504 | 304 |
| rx_ip3 | 37 | 51 |

`rx_dc` covers both temperatures of its row, and `rx_pd` runs at 85 C. `rx_ac`
and `rx_stab` spend most of their time in gmin stepping (see
`doc/failures.rst`). A whole `signoff run` makes 14 runs of `rx_ac` (four
corners and ten mismatch samples at tt), four of `rx_stab`, `rx_settle`,
`rx_pd`, `bias_loop` and `rx_ip3`, eight of `rx_dc`, and one of `rx_power` and
`duplex`: about 120 CPU minutes. In `.ci/run` on a clean clone the whole sign-off
run took 22 minutes on 8 cores.
