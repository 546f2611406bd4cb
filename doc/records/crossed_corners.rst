Crossed corners
===============

Written by ``make crossed`` (``arlet/crossed.py``). Each block's shortest benches
ran once at corners that the specification's ranges allow but the locked set
leaves out. These corners gate nothing in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, res and cap, HBT
     - VDD, VDD12, temperature
   * - x_ss_cold_high
     - ss, wcs, wcs
     - 2.625 V, 1.26 V, -20 C
   * - x_ff_hot_low
     - ff, bcs, bcs
     - 2.375 V, 1.14 V, 85 C
   * - x_ss_fast_passives
     - ss, bcs, wcs
     - 2.375 V, 1.14 V, -20 C
   * - x_ff_slow_passives
     - ff, wcs, bcs
     - 2.625 V, 1.26 V, 85 C

The run was::

    signoff sim benches/crossed/balance_core.toml bank_stress --corner x_ss_cold_high,x_ff_hot_low,x_ss_fast_passives,x_ff_slow_passives --out build/crossed/balance_core -j 8

and signoff reported: Not a sign-off. Extracted netlists; runs in build/crossed/balance_core/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Where
     - Value
     - Netlist
     - Result
   * - bank_stress
     - at most 1.6
     - x_ss_cold_high
     - 1.454 V
     - layout
     - met
   * - bank_stress
     - at most 1.6
     - x_ff_hot_low
     - 1.347 V
     - layout
     - met
   * - bank_stress
     - at most 1.6
     - x_ss_fast_passives
     - 1.352 V
     - layout
     - met
   * - bank_stress
     - at most 1.6
     - x_ff_slow_passives
     - 1.441 V
     - layout
     - met

The run was::

    signoff sim benches/crossed/arlet.toml bias_loop rx_pd rx_dc rx_ip3 rx_settle --corner x_ss_cold_high,x_ff_hot_low,x_ss_fast_passives,x_ff_slow_passives --out build/crossed/arlet -j 8

and signoff reported: Not a sign-off. Schematic of bias; runs in build/crossed/arlet/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Where
     - Value
     - Netlist
     - Result
   * - settling
     - at most 50
     - x_ss_cold_high
     - 8.512 ns
     - schematic
     - met
   * - settling
     - at most 50
     - x_ff_hot_low
     - 7.285 ns
     - schematic
     - met
   * - settling
     - at most 50
     - x_ss_fast_passives
     - 9.43 ns
     - schematic
     - met
   * - settling
     - at most 50
     - x_ff_slow_passives
     - 6.732 ns
     - schematic
     - met
   * - powerdown_current
     - at most 10
     - x_ss_cold_high temp=85
     - 1.013 uA
     - schematic
     - met
   * - powerdown_current
     - at most 10
     - x_ff_hot_low temp=85
     - 1.607 uA
     - schematic
     - met
   * - powerdown_current
     - at most 10
     - x_ss_fast_passives temp=85
     - 1.51 uA
     - schematic
     - met
   * - powerdown_current
     - at most 10
     - x_ff_slow_passives temp=85
     - 1.148 uA
     - schematic
     - met
   * - hbt_vce
     - at most 1.5
     - x_ss_cold_high temp=-20 vdd=2.625
     - 1.33 V
     - schematic
     - met
   * - hbt_vce
     - at most 1.5
     - x_ss_cold_high temp=85 vdd=2.625
     - 1.403 V
     - schematic
     - met
   * - hbt_vce
     - at most 1.5
     - x_ff_hot_low temp=-20 vdd=2.625
     - 1.341 V
     - schematic
     - met
   * - hbt_vce
     - at most 1.5
     - x_ff_hot_low temp=85 vdd=2.625
     - 1.341 V
     - schematic
     - met
   * - hbt_vce
     - at most 1.5
     - x_ss_fast_passives temp=-20 vdd=2.625
     - 1.321 V
     - schematic
     - met
   * - hbt_vce
     - at most 1.5
     - x_ss_fast_passives temp=85 vdd=2.625
     - 1.381 V
     - schematic
     - met
   * - hbt_vce
     - at most 1.5
     - x_ff_slow_passives temp=-20 vdd=2.625
     - 1.337 V
     - schematic
     - met
   * - hbt_vce
     - at most 1.5
     - x_ff_slow_passives temp=85 vdd=2.625
     - 1.316 V
     - schematic
     - met
   * - bias_stability
     - at least 45
     - x_ss_cold_high
     - 68.23 deg
     - schematic
     - met
   * - bias_stability
     - at least 45
     - x_ff_hot_low
     - 61.69 deg
     - schematic
     - met
   * - bias_stability
     - at least 45
     - x_ss_fast_passives
     - 70.26 deg
     - schematic
     - met
   * - bias_stability
     - at least 45
     - x_ff_slow_passives
     - 59.52 deg
     - schematic
     - met
   * - transient_gain
     - at least 7
     - x_ss_cold_high
     - 11.54 dB
     - schematic
     - met
   * - transient_gain
     - at least 7
     - x_ff_hot_low
     - 12.39 dB
     - schematic
     - met
   * - transient_gain
     - at least 7
     - x_ss_fast_passives
     - 11.76 dB
     - schematic
     - met
   * - transient_gain
     - at least 7
     - x_ff_slow_passives
     - 12.12 dB
     - schematic
     - met
   * - iip3
     - at least -12
     - x_ss_cold_high
     - 1.732 dBm
     - schematic
     - printed
   * - iip3
     - at least -12
     - x_ff_hot_low
     - 0.05017 dBm
     - schematic
     - printed
   * - iip3
     - at least -12
     - x_ss_fast_passives
     - 0.6528 dBm
     - schematic
     - printed
   * - iip3
     - at least -12
     - x_ff_slow_passives
     - 1.144 dBm
     - schematic
     - printed

0 values missed their limit or gave no value.
