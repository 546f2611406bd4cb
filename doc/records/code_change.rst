Code change under TX
====================

The banks' switches are biased through rhigh, so a code change is slow, and while a bit
that turns off charges its bottom MIMs it draws the shared off_level rail down. This record
shows the largest terminal-pair voltage of any bank device while one MSB changes with the
TX port at its rated +10 dBm, against the kit's 1.6 V, and how long the change takes.

Written by ``python3 -m arlet.code_change --out /tmp/change/record --schematic --reuse``. Every run simulates balance_core's schematic (``--schematic``), because the drawn core's extraction does not yet carry each bank's own ground, inside
balance_network with its strips, Lser and each bank's ground return.

Method
------

benches/code_change.sp drives BAL from 50 ohm at 28 GHz with +7 dBm available, the TX rating
less the hybrid's 3 dB. It finds the 50 ohm code from an AC sweep of all 256 codes,
as bank_stress does, and starts there. At 2 ns it toggles one MSB and toggles it back when
the first change's window has passed, 250ns for a bit that turns on and 250ns for one
that turns off. The transient uses trapezoidal integration with steps of at most a
20th of the carrier period, because Gear integration lets the rail drift on long
driven runs. The largest pair voltage of each change is taken over its whole window.

The code-change time is the time from the toggle until the cycle means of the toggled
bit's drain and source stay within 1 % of the rail's level at the 50 ohm code, or of 0 V
for a bit that turns on.

A driven nanosecond costs about 2.7 s of CPU time, and signoff stops a run after 30
minutes, so each window is a few hundred nanoseconds. That covers the gate's swing and
the charging of a newly-off bit's bottom MIMs from the sagging rail. It does not cover the
rail's recovery, which takes about 4.7 us without drive, so the time of a bit that turns
off is not reached here. Over that recovery every off bias rises toward its level at the
50 ohm code, where bank_stress gives the pair voltages.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit
     - Turns
     - Largest pair (V)
     - Device and pair
     - Code-change time
     - Against 1.6 V
   * - tt
     - C1 MSB
     - 
     - no result
     - ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see /tmp/change/record/tt/msb3/spec/code_change/tt_off_window_250n_on_window_250n_toggle_bit_3.0_tx_dbm_10.0/run.log
     - 
     - no result
   * - tt
     - C2 MSB
     - 
     - no result
     - ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see /tmp/change/record/tt/msb7/spec/code_change/tt_off_window_250n_on_window_250n_toggle_bit_7.0_tx_dbm_10.0/run.log
     - 
     - no result
   * - ff_cold
     - C1 MSB
     - on
     - 1.500
     - XSW3 drain to body
     - 0.182 us
     - within
   * - ff_cold
     - C1 MSB
     - off
     - 1.412
     - XPC3 drain to body
     - not within the 250 ns run
     - within
   * - ff_cold
     - C2 MSB
     - 
     - no result
     - ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see /tmp/change/record/ff_cold/msb7/spec/code_change/ff_cold_off_window_250n_on_window_250n_toggle_bit_7.0_tx_dbm_10.0/run.log
     - 
     - no result

Runs
----

tt, C1 MSB (bit 3)::

    signoff sim signoff/balance_core.toml code_change --corner tt --samples 0 -j 1 --at toggle_bit=3 --at tx_dbm=10 --at on_window=250n --at off_window=250n --schematic --out /tmp/change/record/tt/msb3

This run has no result: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see /tmp/change/record/tt/msb3/spec/code_change/tt_off_window_250n_on_window_250n_toggle_bit_3.0_tx_dbm_10.0/run.log

tt, C2 MSB (bit 7)::

    signoff sim signoff/balance_core.toml code_change --corner tt --samples 0 -j 1 --at toggle_bit=7 --at tx_dbm=10 --at on_window=250n --at off_window=250n --schematic --out /tmp/change/record/tt/msb7

This run has no result: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see /tmp/change/record/tt/msb7/spec/code_change/tt_off_window_250n_on_window_250n_toggle_bit_7.0_tx_dbm_10.0/run.log

ff_cold, C1 MSB (bit 3)::

    signoff sim signoff/balance_core.toml code_change --corner ff_cold --samples 0 -j 1 --at toggle_bit=3 --at tx_dbm=10 --at on_window=250n --at off_window=250n --schematic --out /tmp/change/record/ff_cold/msb3

The 50 ohm code is 198 (C1 6, C2 12). Before the toggle the largest pair is 1.500 V, XSW3 drain to body. signoff reported: Not a sign-off. Schematic of balance_core; runs in /tmp/change/record/ff_cold/msb3/spec

ff_cold, C2 MSB (bit 7)::

    signoff sim signoff/balance_core.toml code_change --corner ff_cold --samples 0 -j 1 --at toggle_bit=7 --at tx_dbm=10 --at on_window=250n --at off_window=250n --schematic --out /tmp/change/record/ff_cold/msb7

This run has no result: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see /tmp/change/record/ff_cold/msb7/spec/code_change/ff_cold_off_window_250n_on_window_250n_toggle_bit_7.0_tx_dbm_10.0/run.log

