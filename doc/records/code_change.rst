Code change under TX
====================

The banks' switches are biased through rhigh, so a code change is slow, and while a bit
that turns off charges its bottom MIMs it draws the shared off_level rail down. This record
shows the largest terminal-pair voltage of any bank device while one MSB changes with the
TX port at its rated +10 dBm, against the kit's 1.6 V, and how long the change takes.

Written by ``python3 -m arlet.code_change --reuse``. Every run simulates balance_core's extracted view, inside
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

A driven nanosecond costs about 2.7 s of CPU time, and signoff stops a run after the
bench's 60 minutes, so each window is a few hundred nanoseconds. That covers the gate's
swing and the charging of a newly-off bit's bottom MIMs from the sagging rail. It does
not cover the rail's recovery, which takes about 4.7 us without drive, so the time of a
bit that turns off is not reached here. Over that recovery every off bias rises toward
its level at the 50 ohm code, where bank_stress gives the pair voltages. On the
extraction a run takes close to the 60 minutes, and a run that passes them has no
result below.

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
     - on
     - 1.413
     - XSW3 drain to body
     - 0.223 us
     - within
   * - tt
     - C1 MSB
     - off
     - 1.342
     - XSW2 drain to body
     - not within the 250 ns run
     - within
   * - tt
     - C2 MSB
     - 
     - no result
     - ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/code_change/tt/msb7/spec/code_change/tt_off_window_250n_on_window_250n_toggle_bit_7.0_tx_dbm_10.0/run.log
     - 
     - no result
   * - ff_cold
     - C1 MSB
     - 
     - no result
     - ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/code_change/ff_cold/msb3/spec/code_change/ff_cold_off_window_250n_on_window_250n_toggle_bit_3.0_tx_dbm_10.0/run.log
     - 
     - no result
   * - ff_cold
     - C2 MSB
     - 
     - no result
     - ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/code_change/ff_cold/msb7/spec/code_change/ff_cold_off_window_250n_on_window_250n_toggle_bit_7.0_tx_dbm_10.0/run.log
     - 
     - no result

Runs
----

tt, C1 MSB (bit 3)::

    signoff sim signoff/balance_core.toml code_change --corner tt --samples 0 -j 1 --at toggle_bit=3 --at tx_dbm=10 --at on_window=250n --at off_window=250n --out build/code_change/tt/msb3

The 50 ohm code is 115 (C1 3, C2 7). Before the toggle the largest pair is 1.412 V, XSW3 drain to body. signoff reported: Not a sign-off. Extracted netlists; runs in build/code_change/tt/msb3/spec

tt, C2 MSB (bit 7)::

    signoff sim signoff/balance_core.toml code_change --corner tt --samples 0 -j 1 --at toggle_bit=7 --at tx_dbm=10 --at on_window=250n --at off_window=250n --out build/code_change/tt/msb7

This run has no result: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/code_change/tt/msb7/spec/code_change/tt_off_window_250n_on_window_250n_toggle_bit_7.0_tx_dbm_10.0/run.log

ff_cold, C1 MSB (bit 3)::

    signoff sim signoff/balance_core.toml code_change --corner ff_cold --samples 0 -j 1 --at toggle_bit=3 --at tx_dbm=10 --at on_window=250n --at off_window=250n --out build/code_change/ff_cold/msb3

This run has no result: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/code_change/ff_cold/msb3/spec/code_change/ff_cold_off_window_250n_on_window_250n_toggle_bit_3.0_tx_dbm_10.0/run.log

ff_cold, C2 MSB (bit 7)::

    signoff sim signoff/balance_core.toml code_change --corner ff_cold --samples 0 -j 1 --at toggle_bit=7 --at tx_dbm=10 --at on_window=250n --at off_window=250n --out build/code_change/ff_cold/msb7

This run has no result: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/code_change/ff_cold/msb7/spec/code_change/ff_cold_off_window_250n_on_window_250n_toggle_bit_7.0_tx_dbm_10.0/run.log

