.. Written by doc/datasheet_table.py from build/signoff of the run named below.

Model bench figures from the sign-off run of commit d5d4fc9 (.ci/run on a clean clone).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - best code on the model
     - 115
     - 115
     - 115
     - 132
   * - gain, model (dB)
     - 10.97
     - 10.51
     - 9.57
     - 12.62
   * - gain, transistors (dB)
     - 11.00
     - 10.57
     - 9.61
     - 12.62
   * - gain error (dB)
     - 0.035
     - 0.057
     - 0.044
     - 0.008
   * - isolation at that code, model (dB)
     - 31.1
     - 39.8
     - 38.1
     - 34.2
   * - isolation at that code, transistors (dB)
     - 34.7
     - 32.5
     - 34.9
     - 32.6
   * - gain error at 26 GHz (dB)
     - 0.57
     - 0.64
     - 0.66
     - 0.44
   * - gain error at 30 GHz (dB)
     - 0.56
     - 0.61
     - 0.62
     - 0.42
   * - noise figure, model (dB)
     - 6.50
     - 6.28
     - 7.65
     - 5.29
   * - noise figure, transistors (dB)
     - 6.29
     - 6.09
     - 7.40
     - 5.11
   * - input 1 dB compression, model (dBm)
     - -9.28
     - -9.23
     - -8.04
     - -11.21
   * - input 1 dB compression, transistors (dBm)
     - -9.31
     - -9.28
     - -8.08
     - -11.21
   * - code of the wideband isolation
     - 131
     - 99
     - 115
     - 116
   * - least isolation 26 to 30 GHz, model (dB)
     - 17.9
     - 17.9
     - 18.5
     - 18.6
