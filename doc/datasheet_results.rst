.. Written by doc/datasheet_table.py from build/signoff of the run named below.

Figures from the sign-off run of commit 0650618 (.ci/run on a clean clone). A cell holds the worst value at that corner.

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
     - transistors, extracted blocks
     - 11.73
     - 11.35
     - 10.5
     - 13.24
   * - noise_figure
     - at most 9 dB
     - transistors, extracted blocks
     - 6.291
     - 6.083
     - 7.386
     - 5.061
   * - ant_return_loss
     - at most -8 dB
     - transistors, extracted blocks
     - -21.03
     - -17.92
     - -18.21
     - -28.19
   * - isolation
     - at least 25 dB
     - transistors, extracted blocks
     - 34.7
     - 35.54
     - 34.87
     - 33.07
   * - isolation_mismatch
     - at least 25 dB
     - transistors, extracted blocks
     - 33.84
     -
     -
     -
   * - settling
     - at most 50 ns
     - transistors, extracted blocks
     - 7.87
     - 10.32
     - 9.755
     - 6.708
   * - powerdown_current
     - at most 10 uA
     - transistors, extracted blocks
     - 1.219
     - 0.9172
     - 0.9172
     - 1.804
   * - active_power
     - at most 60 mW
     - transistors, extracted blocks
     - 44.54
     -
     -
     -
   * - hbt_vce
     - at most 1.5 V
     - transistors, extracted blocks
     - 1.325
     - 1.403
     - 1.403
     - 1.341
   * - stability
     - at least 1
     - transistors, extracted blocks
     - 2.559
     - 2.489
     - 2.328
     - 2.835
   * - bias_stability
     - at least 45 deg
     - transistors, extracted blocks
     - 65.12
     - 68.6
     - 69.62
     - 63.36
   * - transient_gain
     - at least 7 dB
     - transistors, extracted blocks
     - 11.87
     - 11.5
     - 10.65
     - 13.36
   * - full_duplex
     - at least 25 dB
     - transistors, extracted blocks
     - 34.96
     -
     -
     -
   * - model_gain
     - at most 1 dB
     - model against transistors, extracted blocks
     - 0.0321
     - 0.05553
     - 0.04348
     - 0.007091
   * - core_area (stretch)
     - printed
     - drawn core layout
     - 24206
     -
     -
     -
   * - isolation_wideband (stretch)
     - at least 20 dB
     - model fitted on the extracted blocks
     - 17.87
     - 17.86
     - 18.53
     - 18.59
   * - iip3 (stretch)
     - at least -12 dBm
     - transistors, extracted blocks
     - 0.9929
     - 1.326
     - 1.493
     - 0.006163
   * - composed_isolation
     - at most 0.1 dB
     - transistors, extracted blocks
     - 2.792e-08
     - 1.355e-06
     - 3.098e-07
     - 2.716e-08
   * - bank_stress
     - at most 1.6 V
     - extracted core alone
     - 1.41
     - 1.357
     - 1.362
     - 1.426
   * - lna_gain
     - at least 10.25 dB
     - extracted lna alone, lumped tank and degeneration
     - 12.25
     - 12.07
     - 11.32
     - 13.15
   * - buffer_output_resistance
     - at least 5 ohm
     - extracted buffer alone, lumped tank
     - 34.95
     - 38.48
     - 39.23
     - 31.32
