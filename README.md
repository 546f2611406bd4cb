# arlet-duplex

arlet-duplex is the receive half of an electrical balance duplexer for a 28 GHz
full-duplex transceiver on IHP SG13G2. The PA drives the centre tap of a lumped
hybrid transformer, the antenna hangs on one end of the primary and a tunable pi
balance network on the other. When the balance network mimics the antenna, the
TX currents in the two primary halves cancel in the secondary, and the receive
signal reaches a differential npn13G2 cascode LNA and an emitter-follower buffer
that drives the 100 ohm mixer input. A bias cell with power-down and a latched
fast-charge path sets the LNA through a replica of its input device. The balance
network and its drivers form the drawn core, balance_core. It, the LNA and the
buffer are drawn, and every receiver row signs off their extracted netlists
with the bias cell as a schematic.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the block
diagram, the pins, the operating conditions, every row of the specification at
every corner with its limit, figure, source and run, the model's agreement with
the transistors, the records and what is not covered.

## Results

`.ci/run` runs `signoff run` on the four configurations. `signoff/arlet.toml`
holds every row of the specification. `signoff/balance_core.toml`,
`signoff/lna.toml` and `signoff/buffer.toml` sign off each drawn block alone:
DRC, LVS, extraction, one row of the block's own and, for the core and the
LNA, a planted layout fault that lvs must catch. The receiver benches simulate
the three drawn blocks' extracted views (`make extracted`) with the bias cell
as a schematic. balance_core's view merges each RF switch back into one device
of its finger count, rfmode = 1 and pre_layout = 0, and the LNA's and
buffer's views put each HBT's selft back, which signoff's extraction drops.
signoff's table calls the receiver rows "met on the schematic" because the
bias cell is still a schematic.

The LNA's row, `lna_gain`, is its voltage gain from RXP, RXN to CP, CN at
28 GHz with its lumped tank and degeneration. Its limit of 10.25 dB comes from
the plan's budget of 14 dB of power gain from the LNA's input to OUT at 85 C,
and `signoff/lna.toml` gives the arithmetic. The buffer's row,
`buffer_output_resistance`, holds the real part of each output's impedance to
at least 5 ohm from 1 to 100 GHz, fed from the inductive tank. Each layout
script estimates its block's routes from the drawing and prints them. The
routes on the ports are carried at the top level beside the lumped
degeneration and tanks (`lna_passives` and `buffer_routes` in
`spice/arlet_rx.spice`), and the internal ones are held to 20 pH, which moves
the gain by under 0.1 dB. The datasheet's Drawn blocks section gives each
estimate, the areas and the pictures.

Each bank of the core returns to ground through its own plane and via fields
(pins VSS_C1 and VSS_C2), and the termination through its own bar and field
(VSS_T). `make layout` estimates each return, and the top level carries it in
series with its bank or the termination alone (`grounded_core` in
`spice/arlet_rx.spice`), beside the strips and Lser.

The benches that search the 256 codes (`rx_ac`, `rx_stab`, `rx_settle`,
`rx_ip3` and `duplex`, in `arlet/receiver.py`) do it by composition. One run
gives balance_network's admittance at BAL alone at every code, whose operating
point converges directly, and one run of the rest of the receiver gives its
response with BAL held at 0 V and at 1 V. `arlet/compose.py` joins them at BAL,
which is exact to the simulator's precision because the network meets the rest
only there. Each bench then runs the whole receiver at the chosen code and
prints its figures from that run. `rx_ac` prints the composed isolation beside
the whole receiver's, and the project's row `composed_isolation` holds them
within 0.1 dB at every corner. In a mismatch sample the isolation is the
composed figure of the sample's own runs, since the whole receiver's run draws
every device afresh, and the bench says so.

The model bench (`model`) fits `veriloga/arlet_rx.va` at each corner from
block runs on transistors at that corner and compares its gain at 28 GHz with
the receiver's at the model's best code. The row `model_gain` holds it to 1 dB.

In `.ci/run` on a clean clone of commit 0650618 all four configurations ended
SIGNOFF PASS, and the datasheet's tables come from that run. With
balance_core, lna and buffer extracted, isolation is 33.1 to 35.5 dB at the
four corners and at least 33.8 dB in the ten mismatch samples, gain 10.5 to
13.2 dB, the noise figure at most 7.4 dB and the least mu 2.33. The LNA alone
gives 11.32 to 13.15 dB against its 10.25 dB, and the buffer's least real
output resistance is 31.3 ohm. `signoff/pending` names what is still open:
the code-change runs under TX that passed their time limit.

Only SIGNOFF PASS is signed off. `signoff/pending` lists every item of the
specification that is not met or not built, with its reason and best figure,
and `.ci/run` prints it at the end.

## Commands

```
make main    # the receiver at tt: best code, isolation, gain, noise figure, S11
make test    # unit tests, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first, and both build
the drawn blocks and their extracted views before they simulate. `make main` runs
`rx_ac` at tt without mismatch samples, in about a minute. It prints the figures
(`iso_db`, `gain_db`, `nf_db`, `s11_db`, `code`, `edge_lsb` and the composed
isolation) and signoff's verdict on each row to the terminal, and leaves the
run folder under `build/main/spec/rx_ac/tt`. The project needs the `signoff`
sign-off tool, ngspice 45, Magic, KLayout's Python module and the IHP SG13G2
kit under `$PDK_ROOT`; `.ci/run` is the whole CI job. Only SIGNOFF PASS is
signed off.

| target | what it makes |
|---|---|
| `make layout` | `build/layout/balance_core.gds`, `lna.gds` and `buffer.gds` from their scripts in `layout/`, with the npn13G2 cell from the kit's KLayout PCell, and the estimates of each block's routes and the core's ground returns |
| `make extracted` | `build/extracted/balance_core_rf.spice`, `lna_hbt.spice` and `buffer_hbt.spice`, the views that sign off |
| `make touchstone` | `build/touchstone/arlet_rx_CORNER.s2p`, the receiver from ANT to the differential output, 1 to 100 GHz, at each corner's best code (Touchstone 2.0, 50 and 100 ohm references, about 4 minutes) |
| `make coverage` | `doc/records/coverage.rst`, rx_ac at eight antennas on the VSWR 1.3 circle at three corners (about 5 minutes on 3 cores) |
| `make crossed` | `doc/records/crossed_corners.rst`, each block's shortest benches at crossed corners |
| `make bank-steps` | `doc/records/bank_steps.rst`, the banks' largest code step with the ground returns and route inductance |
| `make veriloga` | `build/veriloga/arlet_rx.osdi`, the receiver model compiled by OpenVAF for any x86-64 host |
| `make record-vswr` | `doc/records/vswr.rst`, isolation for sixteen antennas on the VSWR 1.3 circle, all 256 codes on the model at every corner |
| `make record-compression` | `doc/records/compression.rst`, RX gain against TX power from -10 to +15 dBm on the model, three powers on transistors at tt |
| `make record-bank` | `doc/records/bank_large_signal.rst`, Z_BAL of the extracted core under a large TX drive at tt and ss_hot |
| `make record-code-change` | `doc/records/code_change.rst`, each MSB toggled under the rated TX drive |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: `balance_core`, `lna`, `bias`, `buffer`, the lumped `passives`, the top level `arlet_rx` with the balance network's strips, Lser and ground returns and the LNA's and buffer's degeneration, tanks and port routes, and `arlet_rx_model`, the receiver around the Verilog-A model |
| `veriloga/` | `arlet_rx.va`, the receive path as equations: hybrid, balance network by code, and the LNA with its buffer as a transconductor |
| `layout/` | the Magic scripts of the drawn blocks (`balance_core.tcl`, `lna.tcl`, `buffer.tcl`), `npn13g2.py`, which writes the kit's npn13G2 PCell as a static cell, the GDS fix-up of the resistor layers, and `rf_view.py` and `hbt_view.py`, which write the extracted views that sign off |
| `benches/` | ngspice decks, with what they share (`constants.spice` for the terminations, carrier and reference current, `sources.spice`, `controls.spice` for the supplies, reference generator, power-down and code, `ports.spice` for the S-parameter ports), the composed search's decks `search_core.sp`, `search_rest.sp` and `search_stab.sp`, the whole receiver at one code (`rx_ac.sp`, `rx_stab.sp`, `rx_settle.sp`, `rx_ip3.sp`, `duplex.sp`), `core_bank.sp`, `code_change.sp`, `bank_stress.sp` and `bank_large_signal.sp` for the banks alone, the model bench's decks `model_*.sp`, and `crossed/`, configurations with corners outside the locked set |
| `arlet/` | measurement code: tables, S-parameters, isolation, noise figure, best code, the composition at BAL (`compose.py`) and the command benches built on it (`receiver.py`), envelope, tones, Tian loop gain, terminal-pair stress, bank steps, the code change under TX, the model's fit and bench, the Touchstone files, the one runner of `signoff sim` (`decks.py`), and the records |
| `tests/` | unit tests; `tests/cases/` holds the inputs written here and `tests/faults/` the planted faults |
| `signoff/` | the four configurations (`arlet`, `balance_core`, `lna`, `buffer`), the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, records, plots and the scripts that draw the plots and the datasheet's tables |

## CPU time

CPU time of one run of each bench at tt (user plus system, ngspice and Python
together), measured with `/usr/bin/time` on
`signoff sim signoff/CONFIGURATION.toml BENCH --corner tt --samples 0 -j 1`, in
three columns: before the composed search (commit ef5a38a, its extracted core),
after it (the extracted core with its ground returns, lna and buffer
schematics), and with lna and buffer extracted too (the working tree of commit
0650618, five to seven benches side by side). Other runs shared the machine
each time, so the figures are rough.

| bench | configuration | before (s) | after (s) | lna and buffer extracted (s) | runs in one CI sign-off |
|---|---|---|---|---|---|
| rx_ac | arlet | 314 | 35 | 25 | 14 (four corners, ten mismatch samples) |
| rx_stab | arlet | 363 | 67 | 42 | 4 |
| duplex | arlet | 584 | 403 | 234 | 1 |
| rx_settle | arlet | 472 | 680 | 398 | 4 |
| rx_ip3 | arlet | 56 | 97 | 58 | 4 |
| bank_stress | balance_core | 306 | 249 | not rerun, core unchanged | 4 |
| model | arlet | 61 | 83 | 54 | 4, and once more for the planted mirror fault |
| rx_dc | arlet | 24 | 29 | 19 | 8 (two temperatures) |
| rx_pd | arlet | 19 | 19 | 10 | 8 (with the planted fault's rerun) |
| rx_power | arlet | 14 | 12 | 9 | 2 (with the planted fault's rerun) |
| bias_loop | arlet | 13 | 13 | 9 | 4 |
| lna_gain | lna | | | 2 | 4 |
| buffer_output | buffer | | | 2 | 4 |

The "before" figures of the first five come from runs of commit ef5a38a made
beside each other, and those of the others from the README of that commit,
measured the same way. bank_stress now sweeps three drive levels instead of
five. The extracted LNA and buffer cost no CPU that we can see: every bench
took less than in the column before. We have not traced why. That column was
measured in another session, with other runs on the machine. At tt the power-down operating point of `rx_settle` now comes from its
ramped-transient fallback (`doc/failures.rst`), which is part of its 398 s.

`.ci/run` on a clean clone of commit 0650618 took 11 minutes 17 s of wall time
on 8 cores with nothing else running, against 17 minutes 52 s to 19 minutes
39 s for the last three runs before the LNA and buffer were drawn (commits
d5d4fc9, 376e126 and 2125e4f). On commit 9838be7, which changed only
documents, comments and the crossed-corner record, it took 10 minutes 42 s and
54 minutes of user CPU, and every figure of the four configurations equalled
the 0650618 run's. The receiver's rows took 543 s of that and its
planted faults 107 s. Beside it, balance_core's configuration took about
four minutes, most of it bank_stress, and lna's and buffer's about half a
minute each, most of it the kit's DRC.

The IIP3 figures moved by up to 0.16 dB (at ss_hot) between earlier runs when
only the order of the bench's source lines changed. The third-order products
sit about 60 dB under the tones, where the transient's numerical error shows,
so we read IIP3 to about 0.2 dB.
