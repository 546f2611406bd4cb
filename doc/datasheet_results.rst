.. Written by doc/datasheet_table.py from build/signoff of the run named below.

Figures from the sign-off run of commit 3d81be0 (.ci/run on a clean clone). A cell holds the worst value at that corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain
     - at least 7 dB
     - transistors, extracted core
     - 11.15
     - 10.31
     - 9.398
     - 12.43
   * - noise_figure
     - at most 9 dB
     - transistors, extracted core
     - 6.178
     - 6.268
     - 7.603
     - 5.22
   * - ant_return_loss
     - at most -8 dB
     - transistors, extracted core
     - -19.29
     - -17.4
     - -17.56
     - -24.74
   * - isolation
     - at least 25 dB
     - transistors, extracted core
     - 39.54
     - 29.25
     - 30.62
     - 31.29
   * - isolation_mismatch
     - at least 25 dB
     - transistors, extracted core
     - 39.03
     -
     -
     -
   * - settling
     - at most 50 ns
     - transistors, extracted core
     - 7.939
     - 10.33
     - 9.82
     - 6.676
   * - powerdown_current
     - at most 10 uA
     - transistors, extracted core
     - 1.219
     - 0.9176
     - 0.9176
     - 1.805
   * - active_power
     - at most 60 mW
     - transistors, extracted core
     - 44.6
     -
     -
     -
   * - hbt_vce
     - at most 1.5 V
     - transistors, extracted core
     - 1.326
     - 1.404
     - 1.404
     - 1.341
   * - stability
     - at least 1
     - transistors, extracted core
     - 2.181
     - 2.138
     - 2.023
     - 2.425
   * - bias_stability
     - at least 45 deg
     - transistors, extracted core
     - 65.19
     - 68.66
     - 69.69
     - 63.43
   * - transient_gain
     - at least 7 dB
     - transistors, extracted core
     - 12.15
     - 11.62
     - 10.48
     - 13.5
   * - full_duplex
     - at least 25 dB
     - transistors, extracted core
     - 39.25
     -
     -
     -
   * - model_gain
     - at most 1 dB
     - model against transistors, extracted core
     - 0.00967
     - 0.009983
     - 0.006983
     - 0.005015
   * - core_area (stretch)
     - printed
     - drawn core layout
     - 23653
     -
     -
     -
   * - isolation_wideband (stretch)
     - at least 20 dB
     - model fitted on the extracted core
     - 18
     - 17.45
     - 17.98
     - 18.1
   * - iip3 (stretch)
     - at least -12 dBm
     - transistors, extracted core
     - 0.2269
     - 0.5646
     - 0.6887
     - -0.7207
   * - bank_stress
     - at most 1.6 V
     - extracted core alone
     - 1.416
     - 1.373
     - 1.377
     - 1.439
