Design review
=============

The plan of arlet-duplex was reviewed before any design work by reviewers who had
no part in it, working by hand from the requirements and the plan. A second
reading of the plan found three more cases (C1 to C3). This table keeps each
finding with its failing case, its severity, the fix, and the test or run that
covers it. "Open" means that the run exists but its figure is not met yet; the
figure is then in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A beta-helper with its collector on VDD, an HBT that sets the cascode base,
       or an HBT fast-charge device sees 1.7 to 1.8 V at 2.625 V.
     - serious
     - No HBT spans VDD to a node below 1.125 V. The helper takes its collector
       through a diode-connected npn13G2, the cascode base comes from a resistor
       into a diode stack, and start-up and power-down devices are sg13_hv MOS.
     - ``rx_dc`` prints every HBT's Vce and each branch current at every corner,
       at -20 C and 85 C (row ``hbt_vce``).
   * - R2
     - With C_on/C_off = 2 the all-off bank is too large to reach 50 ohm, and
       the best code sits at the bank end at the slow corners.
     - serious
     - C_on/C_off of at least 3 for every bit, all-off bank at most 200 fF at cap
       wcs, Lser = 190 pH, best code at least 2 LSB from either bank end.
     - ``rx_ac`` prints ``code`` and ``edge_lsb`` at every corner;
       ``benches/core_bank.sp`` prints each bit's C and Q. In the first
       sign-off run (schematic) the best code was 166 at tt (C1 at 6, C2 at
       10), 150 at ss_cold, 181 at ss_hot and 183 at ff_cold, at least 4 LSB
       from every bank end.
   * - R3
     - An emitter follower fed from an inductive tank has a negative output
       resistance at 28 GHz, so mu falls below 1.
     - serious
     - A 27 ohm rppd in series with each output, and the tank loaded by 200 ohm
       to VDD on each side.
     - ``rx_stab`` prints ``zout_re_min_ohm`` and ``mu_min`` from 1 to 100 GHz.
       The sign-off run (schematic) read at least 26.9 ohm and mu of at least
       2.02.
   * - R4
     - Self-heating runs a VBE-mirrored 4 mA branch up to 5 to 6 mA.
     - serious
     - The device that sets CT is an Nx = 1 replica at the LNA's current density
       and Vce, and every sink has at least 0.2 V of emitter degeneration.
     - ``rx_dc`` prints each branch current with self-heating on;
       ``rx_power`` at tt.
   * - R5
     - Power-down benches start every HBT at zero current, which stalls
       self-heating at the cold corners.
     - serious
     - ``selft`` comes from one global parameter. ``rx_pd`` runs with it off,
       which is exact. ``rx_settle`` keeps it on with gear integration and
       reltol = 1e-4.
     - ``rx_settle`` and ``rx_pd`` at ss_cold and ff_cold, with self-heating on
       in ``rx_settle``. Neither stalled. One ``rx_settle`` run took about 6 CPU
       minutes at ss_cold and ff_cold and one ``rx_pd`` run about 12 s; the
       README lists every bench's CPU time. The plan's reltol = 1e-4 was
       dropped, as ``doc/failures.rst`` explains.
   * - R6
     - In power-down the cascodes see about 2.6 V.
     - serious
     - The ``hbt_vce`` row holds with PD low. In power-down every HBT base is held
       low, so a collector faces the collector-base breakdown.
     - ``rx_dc`` prints ``vce_pd_max_v`` and ``vbc_pd_max_v`` from a power-down
       transient. The first sign-off run read 2.85 to 3.0 V (schematic): when
       VCAS falls, the node between an input device and its cascode was pulled
       to about -0.3 V and was still there 97 ns later, so the cascode held more
       than VDD. Those nodes now return to VSS (finding D5), and both figures
       read 2.625 V at 2.625 V. They are records, not rows.
   * - R7
     - A resistor's ``temp`` does not set its noise temperature in ngspice, so the
       source noise follows the circuit temperature.
     - minor
     - The ANT source resistor is noiseless and F = 1 + v_n^2 / (4 k 290 K 50 ohm).
     - ``tests/test_rf.py``: a matched 6 dB pad at 85 C reads 6.73 dB.
   * - R8
     - At +15 dBm TX an off switch's drain junction conducts if the drain sits at
       VSS.
     - minor
     - Drain and source of every switch are biased to the complement of the gate
       through rhigh.
     - The large-signal record of the balance network is not built yet
       (pending).
   * - R9
     - The beta-helper loop drives CT's capacitance and was not shown stable.
     - minor
     - The helper has its own emitter current and the loop is compensated. The
       replica senses CT through its own pin, which gives the loop-gain bench its
       break point.
     - ``bias_loop`` (Tian loop gain with CT's real load) at every corner
       (row ``bias_stability``).
   * - R10
     - ``hbt_vce`` never combined fast HBTs with 85 C.
     - minor
     - The row runs at -20 C and 85 C at every corner.
     - ``rx_dc``.
   * - R11
     - The CPU estimate left out runs.
     - minor
     - The estimate was restated.
     - CPU times of one run at tt and ss_cold in the README.
   * - C1
     - The plan applied k = 0.75 and Q = 12 to half-windings, which gives the full
       windings k = 0.857 and Q = 21, so the model was about 0.5 dB optimistic.
     - serious
     - k and Q hold for the full windings: 0.75 between the halves of one
       winding, 0.656 between a primary and a secondary half, and 1.75 w L / 12
       of series resistance in each half. The match was redone on this model.
     - ``spice/passives.spice``; ``rx_ac`` gain and noise figure.
   * - C2
     - Settling took its final value from the end of the same 150 ns run, so a
       slow tail could pass as settled.
     - serious
     - The final value comes from a separate transient at the same corner and
       code that starts from the PD-low operating point. The release run is
       measured against it, and the post script prints ``tail_error_db``.
     - ``rx_settle``.
   * - C3
     - No bench could see a common-mode oscillation of the LNA and buffer.
     - serious
     - It held: the first cut, with the tank resistor across the collectors,
       oscillated in common mode at 45 GHz with 1.8 V peak to peak. The tank is
       now loaded from each collector to VDD. ``mu_min`` includes 1/abs(S) of the
       outputs driven together, and ``rx_settle`` fails on a sustained
       oscillation of V(OUTP) + V(OUTN).
     - ``rx_stab`` (``cm_inverse_reflection_min``) and ``rx_settle``
       (``cm_peak_mv``).

Review of the first build
-------------------------

The first build (every block on transistors, the balance network still a
schematic) was reviewed as netlists, benches and run folders, with held-out runs
and single-device runs of the kit's models. Its findings are D1 to D8. The
figures below name their run. "Extracted" means the project's extracted view of
balance_core (``make extracted``), which keeps Magic's capacitance and gives each
RF switch back its finger count, rfmode = 1 and pre_layout = 0.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Magic writes each switch finger as a plain sg13_lv_nmos. The review
       measured one bit-3 switch, off, at tt and 28 GHz, at 76 fF and a Q of 254
       so written, against 58 fF and a Q of 3.4 with rfmode = 1, so the isolation
       rows would judge a nearly lossless bank.
     - serious
     - ``layout/rf_view.py`` merges Magic's fingers of each RF switch back into one
       device with ng fingers, rfmode = 1 and pre_layout = 0, keeping every
       extracted capacitor. Both configurations sign off that view
       (``extracted`` in ``signoff/arlet.toml`` and ``signoff/balance_core.toml``).
     - ``benches/core_bank.sp`` at tt (``signoff sim signoff/balance_core.toml
       core_bank --corner tt``, with and without ``--schematic``). The table
       after this one gives each bit. The all-off C1 bank reads 75.5 fF on the
       schematic and 126.8 fF extracted, the all-off C2 bank 112.6 and 180.5 fF.
   * - D2
     - Magic extracts no inductance. 50 pH in series with a 300 fF bit makes it
       act as 560 fF. The first drawing's strips estimated 45 and 53 pH.
     - serious
     - Each strip is fed at its middle, with the two largest bits beside the pin,
       so the strips estimate 8.3 pH (BAL) and 8.6 pH (TERM). The top level
       carries them as lumped inductors, and ``make layout`` stops if
       ``spice/arlet_rx.spice`` carries other values or a bit's route passes a
       quarter C1 LSB. Lser went to 190 pH.
     - ``make layout`` prints every estimate (routes 7.4, 5.0, 15.9 and 3.8 pH for
       bits 0 to 3 against limits of 269, 67, 16.8 and 4.2 pH).
       ``doc/records/bank_steps.rst`` (``make bank-steps``, schematic, tt): with
       the routes the largest step between adjacent codes is 1.21 LSB in each
       bank.
   * - D3
     - Off lv switches biased at 1.2 V leave the kit's 1.6 V on the drain-to-body
       pair above about +7 dBm at the TX port. Stacking does not relieve that
       pair.
     - serious
     - Off drains and sources sit at two thirds of VDD12 (off_level). The TX port
       is rated at +10 dBm. The thesis "Ka-band Full Duplex System with
       Electrical Balance Duplexer" aims at +15 dBm (Section 3.2), which the drain-
       to-body pair does not allow with one switch to VSS.
     - ``bank_stress`` (row ``bank_stress``, signoff/balance_core.toml, extracted):
       1.416, 1.373, 1.377 and 1.439 V at tt, ss_cold, ss_hot and ff_cold, and the
       highest TX power within 1.6 V is 12.3, 12.8, 12.8 and 12.1 dBm, limited by
       XSW3's drain to body at the 50 ohm code.
   * - D4
     - In power-down XMoff_reference shorted the 100 uA reference to VSS, and
       rx_pd did not count it.
     - serious
     - The reference reaches the reference diode through a series hv switch that
       opens in power-down, and XMoff_reference holds the mirror bases at VSS.
       The benches' generator is fed from VDD with its 1 Mohm returned to VDD,
       and rx_pd starts biased.
     - ``rx_pd`` (row ``powerdown_current``): 0.92 to 1.80 uA at 85 C in the CI
       run (extracted core), 1 uA of it the off_level divider, with the start
       latch re-armed at every corner. ``fault_powerdown_switch`` puts the
       switch back on the pin and reads about 102 uA.
   * - D5
     - In power-down the cascodes hold 2.85 to 3.0 V and several bias-cell HBTs
       2.2 to 2.6 V, over the open-base vce_max of 1.6 V.
     - minor
     - In power-down every HBT base is held at a low impedance and no device
       conducts, so the criterion there is the collector-base voltage against
       the kit's vbc_max of 5.1 V, with no HBT node below VSS. The cascode
       emitters XP and XN, which VCAS pulled 0.32 V below VSS, return to VSS
       through 100 kohm (XR3 and XR4 in ``spice/lna.spice``), and the replica's
       cascode emitter, pulled as far, through 400 kohm (XRreplica_collector in
       ``spice/bias.spice``). A power-down switch there first left
       ``rx_settle`` without a power-down operating point at ss_hot
       (``doc/failures.rst``).
     - ``rx_dc`` prints ``vbc_pd_max_v`` and ``hbt_node_pd_min_v`` beside
       ``vce_pd_max_v``. In one run at each corner (``signoff sim
       signoff/arlet.toml rx_dc --corner tt``, then ss_cold, ss_hot and
       ff_cold; schematic, with the extracted core), at 2.625 V and at -20 C
       and 85 C, vbc_pd_max_v read 2.625 V, vce_pd_max_v 2.625 V (2.86 and
       2.97 V at tt before the fix) and hbt_node_pd_min_v no lower than
       -6.1 uV. ``rx_pd`` read 0.92 to
       1.80 uA at 85 C.
   * - D6
     - bias_stability covers only the CT loop.
     - minor
     - The sink reference senses VSINK through its own pin VSINKS, which the
       receiver brings out beside VSINK, so that ``bias_loop`` breaks the VSINK
       loop there as it breaks the CT loop at CTS. Each loop is measured with
       the other closed, and ``pm_deg`` is the lesser of the two margins.
     - ``bias_loop`` (row ``bias_stability``) prints each loop's margin and
       unity-gain frequency. In one run at each corner (``signoff sim
       signoff/arlet.toml bias_loop --corner tt``, then ss_cold, ss_hot and
       ff_cold; schematic, with the extracted core) the CT loop read 63.4 to
       69.7 degrees at 227 to 451 MHz and the VSINK loop 92.3 to 112.9 degrees
       at 38 to 61 MHz, each with one unity-gain crossing. The VSINK loop has
       24.6 dB of DC gain at tt but only 8.0 dB at ss_cold.
   * - D7
     - The C2 bank reaches its end for antennas above 50 ohm.
     - minor
     - The C2 offset and Lser were set again for the drawn core (35 fF, 190 pH),
       see ``doc/failures.rst``.
     - ``doc/records/coverage.rst`` (``make coverage``): rx_ac at eight antennas
       on the VSWR 1.3 circle at tt, ss_cold and ss_hot, extracted. All 24 cases
       met, with the best code at least 2 LSB from every bank end and 26.4 to
       48.7 dB of isolation.
   * - D8
     - Isolation is bounded by the code step. At tt one C1 LSB moves r, the
       LNA-input voltage for a 1 V TX drive over that for a 1 V ANT drive, by
       0.097 and one C2 LSB by 0.031, nearly at right angles, so the worst
       placement leaves abs(r) = 0.051: 25.9 dB, or 28.9 dB at equal available
       power. The ss corners' 29.4 dB of the first build sat there.
     - none
     - None needed. The bound lies above the 25 dB row, and the plan and this
       table state it.
     - ``rx_ac`` prints iso_db at every corner and in ten mismatch samples.

Each bit of the C1 bank at tt and 28 GHz from ``core_bank``, on the schematic and
extracted (the C2 bank agrees within 0.3 fF):

.. list-table::
   :header-rows: 1

   * - Bit
     - On (fF), schematic
     - Off (fF), schematic
     - Q on, schematic
     - On (fF), extracted
     - Off (fF), extracted
     - Ratio, extracted
     - Q on, extracted
   * - 0
     - 30.1
     - 5.50
     - 4.40
     - 31.1
     - 7.88
     - 3.94
     - 4.41
   * - 1
     - 61.1
     - 11.4
     - 5.51
     - 62.5
     - 16.5
     - 3.79
     - 5.57
   * - 2
     - 119.5
     - 20.3
     - 5.59
     - 121.7
     - 29.5
     - 4.13
     - 5.63
   * - 3
     - 236.6
     - 38.3
     - 5.60
     - 239.5
     - 55.2
     - 4.34
     - 5.64

Review of the drawn core and of the plan beyond the specification
-----------------------------------------------------------------

The landed build (balance_core drawn and extracted, the Verilog-A model, its
records and the datasheet) was reviewed as netlists and run folders, with a
clean-clone CI run, short runs of ``core_bank`` with an inductor in the core's
ground and held-out runs. The changed plan was then read again. Its findings
are E1 to E11. "Extracted" again means the project's extracted view.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The core's one VSS pin sat at its far corner. The C1 bank returned through
       about 120 pH and the C2 bank through about 85 pH, and on the extraction
       10 pH in the core's ground moved the C1 MSB by about one LSB.
     - serious
     - Each bank's plane is its own net (VSS_C1, VSS_C2) and rises through via
       fields beside its bottom MIMs to a TopMetal2 pad over the bank. The
       termination and the fixed MIM return on a bar of their own (VSS_T) to a
       field beside the TERM strip. ``make layout`` estimates each return
       (12.1, 12.1 and 15.2 pH) and stops unless ``spice/arlet_rx.spice``
       carries those values.
     - ``core_bank`` at tt on the extraction prints every bit with the returns
       and, as ``bare_``, with all three at zero. The table after this one gives
       each bit's shift. Every row of ``signoff/arlet.toml`` simulates the
       returns.
   * - E2
     - One inductor at the core's VSS acts only in series at BAL, and
       ``core_bank``'s C2 figure assumed a termination straight to ground.
     - serious
     - ``grounded_core`` in ``spice/arlet_rx.spice`` carries each return in
       series with its own bank, or with the termination, alone.
       ``core_bank`` reports the whole admittance at TERM with the termination
       as it is connected (``term_off_ff``, ``term_on_ohm`` and the like).
     - ``core_bank`` (``signoff sim signoff/balance_core.toml core_bank
       --corner tt``, extracted): TERM all-off 183.1 fF and 45.8 ohm, all-on
       608.7 fF and 23.2 ohm, against 186.4 fF, 47.3 ohm, 531.8 fF and 29.0 ohm
       with the returns at zero.
   * - E3
     - A ground pin beside BAL cannot meet a quarter LSB on this floorplan.
     - serious
     - The fields sit over the banks as in E1, and the acceptance is stated in
       isolation's terms.
     - ``doc/records/bank_steps.rst`` (``make bank-steps``, schematic, tt): the
       largest step is 1.26 LSB in each bank with the returns and routes
       carried. ``doc/records/coverage.rst`` (``make coverage``, extracted, tt,
       ss_cold and ss_hot): all 24 antennas met, the best code at least 2 LSB
       inside both banks, 25.1 to 45.8 dB. The worst bottom-plate point still
       lies about 20 um of plane from its field, not the few microns first
       aimed at, and the estimate carries it.
   * - E4
     - model_gain cannot catch a wrong balance model: the gain error is 0.01 dB
       while the model's isolation was 2.7 dB off the transistors'.
     - minor
     - The model bench prints, as records, the model's isolation at its own
       best code against the transistors' at that code, and the gain at 26 and
       30 GHz against the transistors'.
     - ``model`` in the sign-off run of commit d5d4fc9 (extracted): at the
       model's own code the model reads 31.1, 39.8, 38.1 and 34.2 dB of
       isolation at tt, ss_cold, ss_hot and ff_cold, the transistors 34.7,
       32.5, 34.9 and 32.6 dB, and the gain errors are 0.42 to 0.66 dB at 26
       and 30 GHz. The model carries no ground
       return, and carrying one in a trial removed only 1.3 dB of the error,
       so the cause is open (``doc/failures.rst``). The records that rest on
       the model's balance network say so.
   * - E5
     - Settling, transient gain and IIP3 ran at code 135, not the searched
       code.
     - minor
     - ``rx_settle`` and ``rx_ip3`` are command benches that search by
       composition and run at the corner's best code, which they print.
     - ``rx_settle`` and ``rx_ip3`` print ``code`` at every corner.
   * - E6
     - Records quote behaviour above the TX rating.
     - minor
     - The compression and bank records read each corner's TX rating from a
       bank_stress run at that corner (``tx_max_dbm``) and mark every point
       above it as over the rating. A missing run or figure fails the record.
     - ``tests/test_ratings.py`` marks the +12.5 and +15 dBm points of a short
       case at tt and ff_cold. The long records have not been made again since
       the ground returns. bank_stress in the sign-off run gives the ratings
       (datasheet, TX power rating).
   * - E7
     - A code change under TX was never run.
     - minor
     - ``benches/code_change.sp`` drives BAL at the rated power (+7 dBm
       available, +10 dBm at TX) from the 50 ohm code, toggles one MSB and
       back with trapezoidal integration, and prints the largest voltage of
       every pair of each bit's nets. No pair reached 1.6 V in the runs that
       finished, so the circuit was not changed.
     - ``doc/records/code_change.rst`` (``make record-code-change``, extracted):
       at tt the C1 MSB turning on peaks at 1.413 V (XSW3 drain to body) and
       settles in 0.223 us, and turning off peaks at 1.342 V. A schematic run at
       ff_cold read 1.500 V on and 1.412 V off for the C1 MSB. The C2 MSB at tt
       and both MSBs at ff_cold on the extraction passed the bench's 60-minute
       limit and have no result, and the turn-off time under drive is not
       reached in the 250 ns window. Both stay open in ``signoff/pending``.
   * - E8
     - Figures not tied to the commit they describe, the output common mode
       from a hand run, no wire loads on bias.
     - minor
     - ``rx_dc`` prints ``out_cm_v``. ``spice/bias.spice`` carries 2 to 4 fF on
       each net that leaves the cell or runs far. The datasheet's tables are
       written by ``doc/datasheet_table.py`` from the sign-off run of the
       commit they describe.
     - ``rx_dc`` at every corner. The bias wire loads moved ``bias_loop`` by
       0.07 degrees and ``rx_settle`` by 0.09 ns at tt (schematic runs before
       and after).
   * - E9
     - The CPU budget credited the composed search with savings it cannot make.
     - minor
     - The budget was restated, with ``rx_settle`` the longest job.
     - The README's CPU table, before and after, and the CI run's wall time:
       18 minutes 39 s on 8 cores for commit d5d4fc9, 87 CPU minutes, with
       rx_settle's four runs the last to end.
   * - E10
     - Subtracting route estimates from the lumped degeneration errs the
       unsafe way.
     - minor
     - ``layout/lna.tcl`` estimates each side's emitter path as one loop, its
       strip and bar less the mutual inductance of EP's and EN's bars, which
       carry opposite differential currents (2.7 pH), carried in series with
       the unchanged 60 pH degeneration. The degeneration's shared ground
       (0.5 pH) is carried as a common-mode inductance. No lumped value was
       lowered.
     - ``make layout`` prints each estimate and fails unless
       ``spice/arlet_rx.spice`` carries it. Every receiver row runs with the
       estimates carried (the sign-off run named in the datasheet).
   * - E11
     - Routes on internal nets of the LNA and buffer cannot be carried at the
       top level.
     - minor
     - The scripts hold each internal route to 20 pH. In schematic runs of the
       amplifier driven at its input, with an inductor written into a copy of
       the block at XQ1's collector or XQ5's emitter, 10 pH moved the gain by
       at most 0.040 dB at tt, ss_hot and ff_cold, and 50 pH in the cascode's
       base by 0.004 dB.
     - ``make layout`` prints lna_cascode_node 1.3 pH, lna_cascode_base 5.4 pH,
       buffer_follower_emitter 1.2 pH and buffer_sink_collector 2.0 pH against
       20 pH, and fails over it.

Each bit of the C1 bank at tt and 28 GHz from the same ``core_bank`` run on the
extraction, with the returns at their estimates and at zero. One LSB is the bank's
mean step with the returns at zero, 23.0 fF. The C2 bank's bits agree within
0.3 fF.

.. list-table::
   :header-rows: 1

   * - Bit
     - On (fF), returns
     - Off (fF), returns
     - Q on, returns
     - On (fF), no return
     - Off (fF), no return
     - Q on, no return
     - Shift of on (LSB)
   * - 0
     - 33.3
     - 8.22
     - 4.33
     - 31.1
     - 7.87
     - 4.41
     - 0.09
   * - 1
     - 67.5
     - 17.3
     - 5.39
     - 62.6
     - 16.5
     - 5.57
     - 0.21
   * - 2
     - 133.2
     - 30.9
     - 5.27
     - 121.8
     - 29.5
     - 5.63
     - 0.50
   * - 3
     - 269.4
     - 57.5
     - 4.94
     - 239.6
     - 55.3
     - 5.64
     - 1.29
   * - all on
     - 556.0
     - 130.3 (all off)
     - 4.39
     - 473.3
     - 127.8 (all off)
     - 5.75
     - 3.6

The largest step between adjacent codes in this run is 1.14 LSB in each bank with
the returns, and 1.02 LSB without.
