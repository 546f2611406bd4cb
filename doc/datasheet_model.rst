.. Written by doc/datasheet_table.py from build/signoff of the run named below.

Model bench figures from the sign-off run of commit 3d81be0 (.ci/run on a clean clone).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - best code on the model
     - 132
     - 131
     - 147
     - 148
   * - gain, model (dB)
     - 11.14
     - 10.30
     - 9.42
     - 12.38
   * - gain, transistors (dB)
     - 11.15
     - 10.31
     - 9.42
     - 12.38
   * - gain error (dB)
     - 0.010
     - 0.010
     - 0.007
     - 0.005
   * - isolation at that code, model (dB)
     - 42.2
     - 28.7
     - 30.1
     - 30.6
   * - isolation at that code, transistors (dB)
     - 39.5
     - 29.0
     - 30.1
     - 30.9
   * - noise figure, model (dB)
     - 6.38
     - 6.43
     - 7.78
     - 5.45
   * - noise figure, transistors (dB)
     - 6.18
     - 6.30
     - 7.61
     - 5.27
   * - input 1 dB compression, model (dBm)
     - -9.44
     - -9.02
     - -7.89
     - -10.94
   * - input 1 dB compression, transistors (dBm)
     - -9.44
     - -9.02
     - -7.89
     - -10.95
   * - code of the wideband isolation
     - 116
     - 147
     - 147
     - 148
   * - least isolation 26 to 30 GHz, model (dB)
     - 18.0
     - 17.5
     - 18.0
     - 18.1
