.. Written by doc/datasheet_table.py from build/signoff of the run named below.

Figures from the sign-off run of commit d5d4fc9 (.ci/run on a clean clone). A cell holds the worst value at that corner.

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
     - 11
     - 10.52
     - 9.612
     - 12.67
   * - noise_figure
     - at most 9 dB
     - transistors, extracted core
     - 6.295
     - 6.092
     - 7.399
     - 5.058
   * - ant_return_loss
     - at most -8 dB
     - transistors, extracted core
     - -19.49
     - -16.98
     - -17.27
     - -24.5
   * - isolation
     - at least 25 dB
     - transistors, extracted core
     - 34.7
     - 35.54
     - 34.87
     - 33.07
   * - isolation_mismatch
     - at least 25 dB
     - transistors, extracted core
     - 33.84
     -
     -
     -
   * - settling
     - at most 50 ns
     - transistors, extracted core
     - 7.948
     - 10.34
     - 9.849
     - 6.734
   * - powerdown_current
     - at most 10 uA
     - transistors, extracted core
     - 1.219
     - 0.9177
     - 0.9177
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
     - 2.022
     - 2.427
   * - bias_stability
     - at least 45 deg
     - transistors, extracted core
     - 65.13
     - 68.6
     - 69.63
     - 63.35
   * - transient_gain
     - at least 7 dB
     - transistors, extracted core
     - 11.13
     - 10.65
     - 9.744
     - 12.78
   * - full_duplex
     - at least 25 dB
     - transistors, extracted core
     - 34.96
     -
     -
     -
   * - model_gain
     - at most 1 dB
     - model against transistors, extracted core
     - 0.0345
     - 0.05705
     - 0.04437
     - 0.008135
   * - core_area (stretch)
     - printed
     - drawn core layout
     - 24206
     -
     -
     -
   * - isolation_wideband (stretch)
     - at least 20 dB
     - model fitted on the extracted core
     - 17.87
     - 17.86
     - 18.53
     - 18.59
   * - iip3 (stretch)
     - at least -12 dBm
     - transistors, extracted core
     - 1.14
     - 1.498
     - 2.074
     - -0.08158
   * - composed_isolation
     - at most 0.1 dB
     - transistors, extracted core
     - 3.455e-07
     - 3.349e-07
     - 2.655e-08
     - 1.795e-07
   * - bank_stress
     - at most 1.6 V
     - extracted core alone
     - 1.41
     - 1.357
     - 1.362
     - 1.426
