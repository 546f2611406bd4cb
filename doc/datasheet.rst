arlet-duplex datasheet
======================

arlet-duplex is the receive half of an electrical balance duplexer for a
28 GHz full-duplex transceiver on IHP SG13G2. The PA drives the centre tap of a
lumped hybrid transformer. The antenna sits on one end of the primary and a
tunable pi balance network on the other, and when the network mimics the
antenna, the TX currents cancel in the secondary. The receive signal reaches a
differential npn13G2 cascode LNA and an emitter-follower buffer that drives the
100 ohm mixer input. A bias cell with power-down and a latched fast-charge path
sets the LNA through a replica of its input device. The balance network and its
switch drivers form the drawn core, balance_core. The core, the LNA and the
buffer are drawn and extracted, and the bias cell is a schematic.

Block diagram
-------------

::

                    TX (PA, 25 ohm)
                          |
    ANT --[110 fF]-- Lp1 -+- Lp2 --[110 fF]-- BAL ---+--------------+
                   :  hybrid, k = 0.75, Q = 12 :     |              |
    RXP --- Ls1 ---+--- Ls2 --- RXN             8.3 pH strip    Lser 190 pH
     |             CT                                |              |
     |                                            C1 bank      8.6 pH strip
     |                                          (B0 to B3)          |
     |                                                      C2 bank (B4 to B7)
     |                                                      and 50 ohm to VSS
     |                               balance_core: banks, drivers, termination,
     |                               each bank and the termination grounded apart
    lna (drawn): npn13G2 cascode pair, 60 pH degeneration, 400 pH tanks with
     |           200 ohm, port routes carried beside them
    buffer (drawn): emitter followers, 4 mA sinks, 27 ohm series --> OUTP, OUTN

    bias: IREF mirrors, replica and beta helpers --> CT, VCAS, VSINK; PD shifter

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Domain
     - Function
   * - TX
     - RF input
     -
     - PA output, into the hybrid primary's centre tap, 25 ohm source
   * - ANT
     - RF
     -
     - antenna, 50 ohm
   * - OUTP, OUTN
     - RF output
     - 2.5 V
     - to the mixer, 100 ohm differential
   * - B0 to B3
     - digital input
     - 1.2 V
     - C1 bank on BAL, 1 puts a capacitor in
   * - B4 to B7
     - digital input
     - 1.2 V
     - C2 bank on the termination side
   * - PD
     - digital input
     - 1.2 V
     - power-down, active high
   * - IREF
     - bias input
     - 2.5 V
     - reference current sourced into the pin
   * - VDD, VDD12, VSS
     - supplies
     -
     - 2.5 V, 1.2 V, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - VDD
     - 2.375 to 2.625 V (HBT voltages are checked at 2.625 V)
   * - VDD12
     - 1.14 to 1.26 V
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 100 uA sourced into IREF from VDD, with at least 0.3 V of compliance
       headroom. The pin sits at 0.96 V at tt.
   * - IREF in power-down
     - The series switch opens the pin, so the receiver draws nothing from the
       reference. The generator then rests at its compliance limit.
   * - Output common-mode level
     - 1.68 to 1.79 V on OUTP and OUTN with VDD at 2.625 V, from -20 C to 85 C
       at every corner (rx_dc's out_cm_v in the sign-off run named under
       Performance). The mixer input must accept it DC coupled.
   * - TX power rating
     - +10 dBm at TX. The limiting pair is the drain to body of the C1 MSB's
       switch (XSW3) at the 50 ohm code, which reaches the kit's 1.6 V at
       +12.4, +13.1, +13.0 and +12.3 dBm at tt, ss_cold, ss_hot and ff_cold
       (``bank_stress``, extracted core alone, in the sign-off run named under
       Performance).
   * - Code change under TX
     - With TX at its rated +10 dBm, no bank device passed 1.6 V during a code
       change in the runs that finished: at tt the C1 MSB turning on peaks at
       1.413 V and turning off at 1.342 V on the extracted core
       (``doc/records/code_change.rst``), and at ff_cold on the schematic at
       1.500 and 1.412 V. A bit that turns on
       settles in 0.22 us, and one that turns off takes about 4.7 us, while its
       bottom MIMs draw the off-level rail down to 0.59 V (``code_change``
       without drive at tt, extracted, commit ef5a38a). The C2 MSB and the
       ff_cold corner under drive have no extracted result yet.
   * - Power-down voltage criterion
     - In power-down every HBT base is held at a low impedance and no device
       conducts, so the open-base Vce limit does not apply. The criterion is the
       collector-base voltage against the kit's vbc_max of 5.1 V, with no HBT
       node below VSS.

Performance
-----------

Each row of the specification at each corner of the lock. "Transistors,
extracted blocks" means balance_core, lna and buffer extracted with bias as a
schematic: balance_core's extracted view (Magic's capacitance, with each RF
switch merged back into one device of its finger count with rfmode = 1), its
strips, Lser and the ground returns of both banks and of the termination
carried at the top level, and the LNA's and buffer's extracted views (Magic's
capacitance, with each HBT's selft put back) with their port routes carried
beside the lumped degeneration and tanks. The best
code comes from the composed search (balance_network alone at every code, joined
at BAL with one run of the rest), and every figure from the whole receiver at
that code. The corners are tt (2.5 V, 27 C),
ss_cold (2.375 V, -20 C), ss_hot (2.375 V, 85 C) and ff_cold (2.625 V, -20 C).
Power-down current runs at 85 C and the HBT Vce row at 2.625 V at -20 C and
85 C, and the mismatch row runs ten samples at tt.

.. include:: datasheet_results.rst

The rows marked stretch are printed and gate nothing. isolation_wideband is
missed: one code holds at least 17.9 dB from 26 to 30 GHz on the model, where the
stretch row asks for 20 dB.

Power-down
----------

In the sign-off run named under Performance (rx_dc, 2.625 V, -20 C and 85 C at
each corner, blocks extracted) the largest collector-base
voltage of any HBT in power-down is 2.63 V, against vbc_max of 5.1 V, and
the least voltage on any HBT terminal is -6.1 uV. The cascode emitters were pulled 0.3 V below
VSS before the 100 and 400 kohm returns went in (``doc/failures.rst``). The receiver draws
at most 1.8 uA at 85 C with the reference current applied (powerdown_current).
After release, while VCAS still lags CT, the largest cascode Vce is 1.39 to
1.45 V (rx_settle's record cascode_vce_release_max_v in the same run, at the
cascodes' collector pins).

Model
-----

``veriloga/arlet_rx.va`` holds the receive path as equations: the hybrid's four
coupled half-windings, the balance network with each bank as its all-off
capacitance and Q plus each bit's step in capacitance with its own Q, and the
LNA with its buffer as a differential transconductor with tanh compression, a
shunt input admittance, an output shunt (r_out with c_out in parallel, or with
l_out in series where the output is inductive, as it is with the buffer
drawn) and one white input noise voltage.
``make veriloga`` compiles it with OpenVAF. The model bench fits it at each
corner from two block runs on transistors at that corner: ``core_bank`` on the
extracted balance_core, and ``model_amplifier``, the LNA, buffer and bias
driven at the LNA input (AC, noise and six tone amplitudes). It then finds the
best code on the model, runs the receiver on transistors at that code and
compares. The gain error is the row model_gain. The noise figure and the input
1 dB compression point are records.

.. include:: datasheet_model.rst

The model bench also prints, as records, the model's isolation at its own best
code against the transistors' isolation at that code, and the gain error at
26 and 30 GHz. The model's balance network carries no ground return, and its
isolation differs from the transistors' by several dB (table above), about a
tenth of a C1 LSB in the reflection that sets isolation near 40 dB. The cause
is open (``doc/failures.rst``). The records that rest on the model's balance
network, the VSWR record and the compression record, quote this difference.

The model's noise figure is 0.23 to 0.28 dB above the transistors'. It holds
the amplifier's noise as one input voltage, fitted with the input shorted, and
no input noise current. The two compression points agree within 0.05 dB by
construction: the tanh limit is fitted to the amplifier block's compression,
and the transistor figure is that block's compression point referred to ANT
through the transistor receiver's transfer at the same code.

Isolation and the code step
---------------------------

Isolation is bounded by the code step (design review D8). At tt one C1 LSB
moves r, the LNA-input voltage for a 1 V TX drive over that for a 1 V ANT
drive, by 0.097 and one C2 LSB by 0.031, nearly at right angles. The worst
placement then leaves abs(r) = 0.051, which is 25.9 dB, or 28.9 dB at equal
available power. With each bank's ground return and the route inductance of the
drawn core, the largest code step is 1.26 LSB (``doc/records/bank_steps.rst``).
The returns make each bank act larger: the all-on C1 bank reads 556 fF with them
and 473 fF without (``core_bank`` at tt on the extraction, design review E1).

Touchstone model
----------------

``make touchstone`` runs ``rx_stab`` at every corner and writes
``build/touchstone/arlet_rx_CORNER.s2p``, the receiver's two-port from ANT
(50 ohm) to the differential output (100 ohm), 1 to 100 GHz at 20 points a
decade, at that corner's best code. The files are Touchstone 2.0, which keeps
each port's own reference impedance. They come from the composed search on the
extracted blocks with bias as a schematic, and the lumped passives' Q holds
only at 28 GHz.

Records
-------

The records too long for CI are under ``doc/records``, each with the run that
made it. All but the crossed-corner record were made with lna and buffer as
schematics, before they were drawn.

.. list-table::
   :header-rows: 1

   * - Record
     - Make target
     - Source
     - Result
   * - ``vswr.rst``
     - ``make record-vswr``
     - model, fitted on the extracted core
     - all 64 cases met at the four corners, with the least isolation 26.4 dB
       (ss_cold), in the run before the ground returns. The model's balance
       network is several dB off the transistors' (Model above).
   * - ``compression.rst``
     - ``make record-compression``
     - model, with three powers on transistors at tt
     - at +15 dBm TX the RX gain falls by 0.04 dB at tt and by 0.41 to
       0.71 dB at the other corners, in the run before the ground returns.
       Points above each corner's TX rating are marked as over it when the
       record is made again.
   * - ``bank_large_signal.rst``
     - ``make record-bank``
     - extracted core
     - Z_BAL stays within 0.05 of its small-signal reflection coefficient up
       to +15 dBm TX at tt and ss_hot, the top of the sweep, in the run before
       the ground returns.
   * - ``coverage.rst``
     - ``make coverage``
     - transistors, extracted core with its returns
     - rx_ac at eight antennas on the VSWR 1.3 circle at tt, ss_cold and
       ss_hot. All 24 cases met, 25.1 to 45.8 dB, with the best code at least
       2 LSB inside both banks.
   * - ``bank_steps.rst``
     - ``make bank-steps``
     - schematic core with the layout's returns and routes
     - largest code step 1.26 LSB
   * - ``code_change.rst``
     - ``make record-code-change``
     - extracted core with its returns
     - at tt the C1 MSB peaks at 1.413 V turning on and 1.342 V turning off
       under the rated drive; the C2 MSB at tt and both at ff_cold passed the
       bench's 60-minute limit and have no result
   * - ``crossed_corners.rst``
     - ``make crossed``
     - transistors, extracted blocks
     - every block's shortest benches at four crossed corners, all met, with
       settling 6.7 to 9.4 ns

Drawn blocks
------------

Three blocks are drawn by short Magic scripts on the kit's device generators,
with the npn13G2 cell made by the kit's KLayout PCell (``layout/npn13g2.py``)
and read into Magic read-only. Each has its own configuration, which runs the
kit's DRC, LVS and extraction and one row on the block alone. The LNA's and
buffer's halves are drawn once and mirrored about the cell's axis.

.. list-table::
   :header-rows: 1

   * - Block
     - Configuration
     - Size (um)
     - Area (um2)
     - Own row
     - View that signs off
   * - balance_core
     - ``signoff/balance_core.toml``
     - 166 x 146
     - 24 206
     - bank_stress, at most 1.6 V
     - Magic's extraction, each RF switch merged back (``layout/rf_view.py``)
   * - lna
     - ``signoff/lna.toml``
     - 36.6 x 33.3
     - 1 220
     - lna_gain, at least 10.25 dB
     - Magic's extraction, each HBT's selft put back (``layout/hbt_view.py``)
   * - buffer
     - ``signoff/buffer.toml``
     - 49.0 x 11.0
     - 539
     - buffer_output_resistance, at least 5 ohm
     - as lna

The areas are signoff's figures. The row lna_gain is the LNA's voltage gain
from RXP, RXN to CP, CN at 28 GHz with its lumped tank and degeneration and its
carried routes (``benches/lna_gain.sp``). Its limit comes from the plan's
budget of 14 dB of power gain from the LNA's input to OUT at 85 C. The model
bench's amplifier run (``benches/model_amplifier.sp``) at ss_hot, with lna and
buffer extracted, gives that power gain (the power in the 100 ohm load over
the power that the LNA's input takes) as 15.07 dB where ``lna_gain`` gives
11.32 dB, so the buffer, its load on the tank and the input conductance add
3.75 dB, and 14 dB needs 10.25 dB from the LNA. The row
buffer_output_resistance is the least real part of each output's impedance
from 1 to 100 GHz, with the buffer fed from the lumped tank and its 200 ohm
loads and no output load (``benches/buffer_output.sp``).

Each script estimates its routes from their drawn length and width by
Greenhouse's bar formula, a climb through vias counting as length, and prints
them (``make layout``). The routes on the blocks' ports are carried at the top
level as lumped inductors (``lna_passives`` and ``buffer_routes`` in
``spice/arlet_rx.spice``), and the scripts check that the top level holds
their values. EP's and EN's routes run side by side with opposite
differential currents, so the emitter path is one loop: each side's strip and
bar less the mutual inductance of the two bars (Grover's formula for parallel
filaments). The degeneration's shared ground carries only common-mode current
and is carried as a common-mode inductance. No lumped value was lowered. The
internal routes cannot be carried, because Magic extracts each as one node.
In schematic runs with an inductor added at XQ1's collector or XQ5's emitter,
10 pH moved the amplifier's gain by at most 0.040 dB at tt, ss_hot and
ff_cold, so each script holds them to 20 pH.

.. list-table::
   :header-rows: 1

   * - Route
     - Estimate (pH)
     - Treatment
   * - lna_base, RXP pin to XQ1's base bar
     - 1.1
     - carried in series with each base
   * - lna_emitter_loop, emitter strip to EP pin
     - 2.7
     - carried in series with each 60 pH degeneration
   * - lna_emitter_common, the degeneration's ground to the ties
     - 0.5
     - carried as common-mode inductance
   * - lna_collector, XQ3's collector bar to CP pin
     - 11.2
     - carried between each collector and its tank
   * - buffer_input, CP pin to XQ5's base bar
     - 0.5
     - carried
   * - buffer_output, XR3's far head to OUTP pin
     - 0.4
     - carried
   * - lna_cascode_node, XQ1's collector to XQ3's emitter
     - 1.3
     - internal, at most 20
   * - lna_cascode_base, the MIM's plate to XQ3's base bar
     - 5.4
     - internal, at most 20
   * - buffer_follower_emitter, XQ5's emitter to XR3
     - 1.2
     - internal, at most 20
   * - buffer_sink_collector, XQ5's emitter to XQ7's collector
     - 2.0
     - internal, at most 20

The rppd loads sit at the pin end of the LNA's collector route, while the top
level puts the route between the cell, one node to Magic, and the tank. That
misplaces about 2 ohm of reactance against the 200 ohm loads.

Schematic against extraction at tt, from ``signoff sim`` of each block's bench
with and without ``--schematic`` (commit named under Performance). The
schematic no longer has wire loads. The cascode node's capacitance is the sum
of Magic's capacitors on net xp in ``build/extracted/lna_hbt.spice``, against
the 2 fF wire load that the schematic carried before the LNA was drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - LNA voltage gain (dB)
     - 11.05
     - 12.25
   * - tank's load a side, parallel R (ohm)
     - 200.1
     - 200.7
   * - tank's load a side, parallel C (fF)
     - 9.9
     - 20.9
   * - cascode node's wiring capacitance (fF)
     - 2 (former wire load)
     - 8.6
   * - follower's output impedance at 28 GHz (ohm)
     - 38.6 + j3.1
     - 38.6 + j2.3
   * - least real output resistance, 1 to 100 GHz (ohm)
     - 33.8
     - 35.0

The drawn collector, a Metal3 sheet up to its pin under the MIM's Metal5
plate, doubles the capacitance that the tank sees. The tank then resonates
closer to 28 GHz, and the LNA gains 1.2 dB (``doc/failures.rst``).

.. image:: balance_core_layout.png
.. image:: lna_layout.png
.. image:: buffer_layout.png

Plots
-----

Drawn by ``doc/plots.py``. The isolation map (the composed search), the
settling plot and the gain and noise plot (the model bench's transistor runs)
come from the tt run folders of the sign-off run named under Performance, the
VSWR and compression plots from the runs of ``make record-vswr`` and
``make record-compression`` before the ground returns. The layouts under Drawn
blocks come from ``doc/layout_plot.py``.

.. image:: isolation_map.png
.. image:: gain_noise.png
.. image:: vswr_isolation.png
.. image:: compression.png
.. image:: settling.png

Not covered
-----------

- The hybrid transformer, the tank and degeneration inductors and Lser are
  lumped models with the specification's Q. They are not drawn, and no
  electromagnetic simulation backs them.
- The bias cell is a schematic with estimated wire loads. Magic extracts
  capacitance only. The routes of the drawn blocks are estimated from the
  drawing by a bar formula and carried at the top level, and the routes
  between the blocks are not drawn yet.
- The model's balance network has no ground return and differs from the
  transistors' in isolation at its own code by several dB.
- The VSWR, compression and bank records were made before the ground returns
  and before the LNA and buffer were drawn, and have not been made again.
- Noise is from ngspice's .noise. Devices are silent in the transients.
- The operating point takes gmin stepping at every corner, and the power-down
  operating point of ``rx_settle`` falls back to a ramped transient where that
  fails (``doc/failures.rst``).
- The TX rating of +10 dBm leaves 0.17 to 0.24 V of margin on the bank's
  switches. The +15 dBm of the reference thesis "Ka-band Full Duplex System with
  Electrical Balance Duplexer" (Section 3.2) is not reached.
- Isolation at 26 to 30 GHz with one code is 17.9 to 18.6 dB on the model, under
  the 20 dB stretch row.