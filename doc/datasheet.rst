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
switch drivers form the drawn core, balance_core.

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
    lna: npn13G2 cascode pair, 60 pH degeneration, 400 pH tanks with 200 ohm
     |
    buffer: emitter followers, 4 mA sinks, 27 ohm series --> OUTP, OUTN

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
extracted core" means lna, buffer and bias as schematics with balance_core's
extracted view (Magic's capacitance, with each RF switch merged back into one
device of its finger count with rfmode = 1), its strips, Lser and the ground
returns of both banks and of the termination carried at the top level. The best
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
each corner, schematic with the extracted core) the largest collector-base
voltage of any HBT in power-down is 2.63 V, against vbc_max of 5.1 V, and
the least voltage on any HBT terminal is -6.1 uV. The cascode emitters were pulled 0.3 V below
VSS before the 100 and 400 kohm returns went in (``doc/failures.rst``). The receiver draws
at most 1.8 uA at 85 C with the reference current applied (powerdown_current).
After release, while VCAS still lags CT, the largest cascode Vce is 1.39 to
1.39 to
1.44 V (rx_settle's record cascode_vce_release_max_v in the same run).

Model
-----

``veriloga/arlet_rx.va`` holds the receive path as equations: the hybrid's four
coupled half-windings, the balance network with each bank as its all-off
capacitance and Q plus each bit's step in capacitance with its own Q, and the
LNA with its buffer as a differential transconductor with tanh compression,
shunt input and output admittances and one white input noise voltage.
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

The model's noise figure is 0.13 to 0.20 dB above the transistors'. It holds
the amplifier's noise as one input voltage, fitted with the input shorted, and
no input noise current. The two compression points agree within 0.01 dB by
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
extracted core with lna, buffer and bias as schematics, and the lumped
passives' Q holds only at 28 GHz.

Records
-------

The records too long for CI are under ``doc/records``, each with the run that
made it.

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
     - transistors, extracted core
     - every block's shortest benches at four crossed corners, met except
       settling at ff, 85 C, 2.375 V, which has no power-down operating point
       with self-heating on, in the run before the ground returns

Plots
-----

Drawn by ``doc/plots.py``. The isolation map (the composed search), the
settling plot and the gain and noise plot (the model bench's transistor runs)
come from the tt run folders of the sign-off run named under Performance, the
VSWR and compression plots from the runs of ``make record-vswr`` and
``make record-compression`` before the ground returns, and the layout from
``doc/layout_plot.py``.

.. image:: isolation_map.png
.. image:: gain_noise.png
.. image:: vswr_isolation.png
.. image:: compression.png
.. image:: settling.png
.. image:: balance_core_layout.png

Not covered
-----------

- The hybrid transformer, the tank and degeneration inductors and Lser are
  lumped models with the specification's Q. They are not drawn, and no
  electromagnetic simulation backs them.
- lna, buffer and bias are schematics with estimated wire loads. Only
  balance_core is drawn and extracted, and Magic extracts capacitance only.
  Its strips, bit routes and ground returns are estimated from the drawing by
  a bar formula and carried at the top level.
- The model's balance network has no ground return and differs from the
  transistors' in isolation at its own code by several dB.
- The VSWR, compression, bank and crossed-corner records were made before the
  ground returns and have not been made again.
- Noise is from ngspice's .noise. Devices are silent in the transients.
- The operating point takes gmin stepping at every corner
  (``doc/failures.rst``).
- Settling at ff, 85 C and 2.375 V, outside the locked corners, has no figure.
- The TX rating of +10 dBm leaves 0.17 to 0.24 V of margin on the bank's
  switches. The +15 dBm of the reference thesis "Ka-band Full Duplex System with
  Electrical Balance Duplexer" (Section 3.2) is not reached.
- Isolation at 26 to 30 GHz with one code is 17.9 to 18.6 dB on the model, under
  the 20 dB stretch row.
