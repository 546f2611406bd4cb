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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the block
diagram, the pins, the operating conditions, every row of the specification at
every corner with its limit, figure, source and run, the model's agreement with
the transistors, the records and what is not covered.

## Results

`.ci/run` runs `signoff run` on both configurations. `signoff/balance_core.toml`
signs off the drawn core alone: DRC, LVS, extraction, `bank_stress` and the
planted layout fault. `signoff/arlet.toml` holds every row of the specification.
Its receiver benches simulate balance_core's extracted view (`make extracted`:
Magic's extraction with each RF switch merged back into one device of its
finger count, rfmode = 1 and pre_layout = 0) with lna, buffer and bias as
schematics. signoff's table calls those rows "met on the schematic" because
the three other blocks are schematics, while each run's cells file opens with
"balance_core, extracted by the project".

The model bench (`model`) fits `veriloga/arlet_rx.va` at each corner from
block runs on transistors at that corner and compares its gain at 28 GHz with
the receiver's at the model's best code. The row `model_gain` holds it to 1 dB.

In `.ci/run` on a clean clone of commit 3d81be0 both configurations ended
SIGNOFF PASS, and the datasheet's tables come from that run. The one open item
is settling at a crossed corner outside the locked set (ff, 85 C, 2.375 V),
where rx_settle finds no power-down operating point.

Only SIGNOFF PASS is signed off. `signoff/pending` lists every item of the
specification that is not met or not built, with its reason and best figure,
and `.ci/run` prints it at the end.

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
| `make veriloga` | `build/veriloga/arlet_rx.osdi`, the receiver model compiled by OpenVAF for any x86-64 host |
| `make record-vswr` | `doc/records/vswr.rst`, isolation for sixteen antennas on the VSWR 1.3 circle, all 256 codes on the model at every corner |
| `make record-compression` | `doc/records/compression.rst`, RX gain against TX power from -10 to +15 dBm on the model, three powers on transistors at tt |
| `make record-bank` | `doc/records/bank_large_signal.rst`, Z_BAL of the extracted core under a large TX drive at tt and ss_hot |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: `balance_core`, `lna`, `bias`, `buffer`, the lumped `passives`, the top level `arlet_rx` with the balance network's strips and Lser, and `arlet_rx_model`, the receiver around the Verilog-A model |
| `veriloga/` | `arlet_rx.va`, the receive path as equations: hybrid, balance network by code, and the LNA with its buffer as a transconductor |
| `layout/` | `balance_core.tcl`, the Magic script of the drawn core, the GDS fix-up of its resistor layers, and `rf_view.py`, which writes the extracted view that signs off |
| `benches/` | ngspice decks, one a sign-off bench, with what they share (`constants.spice` for the terminations, carrier and reference current, `sources.spice`, `controls.spice` for the supplies, reference generator, power-down and code), `core_bank.sp`, `code_change.sp` and `bank_large_signal.sp` for the banks alone, the model bench's decks `model_*.sp`, and `crossed/`, configurations with corners outside the locked set |
| `arlet/` | measurement code: tables, S-parameters, isolation, noise figure, best code, envelope, tones, Tian loop gain, terminal-pair stress, bank steps, the model's fit and bench, and the records |
| `tests/` | unit tests; `tests/cases/` holds the inputs written here and `tests/faults/` the planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, records, plots and the scripts that draw the plots and the datasheet's tables |

## CPU time

CPU time of one run of each bench at tt with the extracted core (user plus
system, ngspice and post script together), measured with `/usr/bin/time` on
`signoff sim CONFIG BENCH --corner tt --samples 0 -j 1` while other runs
shared the machine. The same rx_stab run took 168 to 446 s under different
loads, so the figures are rough.

| bench | configuration | CPU (s) | runs in one CI sign-off |
|---|---|---|---|
| rx_ac | arlet | 333 to 514 | 14 (four corners, ten mismatch samples) |
| duplex | arlet | 656 | 1 |
| rx_settle | arlet | 592 | 4 |
| rx_stab | arlet | 187 to 446 | 4 |
| bank_stress | balance_core | 306 | 4 |
| rx_ip3 | arlet | 70 | 4 |
| model | arlet | 61 | 4, and twice more for the planted mirror fault |
| rx_dc | arlet | 24 | 8 (two temperatures) |
| rx_pd | arlet | 19 | 8 (with the planted fault's rerun) |
| rx_power | arlet | 14 | 2 (with the planted fault's rerun) |
| bias_loop | arlet | 13 | 4 |

Drawing the core and building its extracted view (`make extracted`) takes 6 s,
and compiling the model 1 s. Most of the time of `rx_ac`, `rx_stab`,
`rx_settle` and `duplex` goes into gmin stepping, because direct Newton does not
converge on the bias cell's operating point. `doc/failures.rst` gives the cause
as far as we traced it. `.ci/run` on a clean clone of commit 3d81be0 took
1909 s (32 minutes) of wall time and 11 057 s of user CPU, with both
configurations signing off side by side on 8 cores while a record's transistor
transients ran beside it for its first 25 minutes. On commit 0448620, which
moved more bench constants into one file, it took 1736 s (29 minutes) and
10 529 s of user CPU with nothing else running, and every figure of both
configurations and of the model bench equalled that of 3d81be0. Earlier runs of
this flow took 1593 to 2338 s, so the 30-minute aim is met only in some runs.

The IIP3 figures moved by up to 0.16 dB (at ss_hot) between those runs when only
the order of the bench's source lines changed. The third-order products sit
about 60 dB under the tones, where the transient's numerical error shows, so we
read IIP3 to about 0.2 dB.
