.. Written by doc/datasheet_table.py from build/signoff of the run named below.

Model bench figures from the sign-off run of commit 0650618 (.ci/run on a clean clone).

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
     - 11.69
     - 11.33
     - 10.45
     - 13.17
   * - gain, transistors (dB)
     - 11.73
     - 11.38
     - 10.50
     - 13.18
   * - gain error (dB)
     - 0.032
     - 0.056
     - 0.043
     - 0.007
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
     - 0.71
     - 0.80
     - 0.82
     - 0.56
   * - gain error at 30 GHz (dB)
     - 0.70
     - 0.78
     - 0.79
     - 0.54
   * - noise figure, model (dB)
     - 6.54
     - 6.32
     - 7.67
     - 5.34
   * - noise figure, transistors (dB)
     - 6.29
     - 6.08
     - 7.39
     - 5.11
   * - input 1 dB compression, model (dBm)
     - -10.18
     - -10.20
     - -9.05
     - -11.37
   * - input 1 dB compression, transistors (dBm)
     - -10.21
     - -10.25
     - -9.10
     - -11.38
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
