Coverage of the VSWR 1.3 circle
===============================

Written by ``make coverage`` (``arlet/coverage.py``). The run was::

    signoff sim build/coverage/coverage.toml rx_ac_antenna1 rx_ac_antenna2 rx_ac_antenna3 rx_ac_antenna4 rx_ac_antenna5 rx_ac_antenna6 rx_ac_antenna7 rx_ac_antenna8 --corner tt,ss_cold,ss_hot --out build/coverage/runs -j 8

and signoff reported: Not a sign-off. Schematic of lna, buffer, bias; runs in build/coverage/runs/spec

Each antenna is a series resistor and inductor or capacitor that gives its
impedance at 28 GHz, with 1 Mohm across a series capacitor. Isolation is read
at the best of all 256 codes, with the antenna's available power taken from its
own resistance. The best code must lie at least one LSB inside both ends of both
banks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Antenna (ohm)
     - Isolation (dB)
     - Code (C1, C2)
     - Edge (LSB)
     - Result
   * - tt
     - 64.9 + j0.0
     - 27.3
     - 211 (3, 13)
     - 2
     - met
   * - tt
     - 59.0 + j11.0
     - 41.7
     - 163 (3, 10)
     - 3
     - met
   * - tt
     - 48.3 + j12.8
     - 33.3
     - 131 (3, 8)
     - 3
     - met
   * - tt
     - 40.9 + j7.7
     - 40.4
     - 99 (3, 6)
     - 3
     - met
   * - tt
     - 38.5 + j0.0
     - 48.7
     - 84 (4, 5)
     - 4
     - met
   * - tt
     - 40.9 - j7.7
     - 39.8
     - 117 (5, 7)
     - 5
     - met
   * - tt
     - 48.3 - j12.8
     - 37.4
     - 149 (5, 9)
     - 5
     - met
   * - tt
     - 59.0 - j11.0
     - 34.3
     - 196 (4, 12)
     - 3
     - met
   * - ss_cold
     - 64.9 + j0.0
     - 46.3
     - 179 (3, 11)
     - 3
     - met
   * - ss_cold
     - 59.0 + j11.0
     - 27.3
     - 147 (3, 9)
     - 3
     - met
   * - ss_cold
     - 48.3 + j12.8
     - 28.9
     - 114 (2, 7)
     - 2
     - met
   * - ss_cold
     - 40.9 + j7.7
     - 33.3
     - 83 (3, 5)
     - 3
     - met
   * - ss_cold
     - 38.5 + j0.0
     - 31.7
     - 84 (4, 5)
     - 4
     - met
   * - ss_cold
     - 40.9 - j7.7
     - 30.6
     - 100 (4, 6)
     - 4
     - met
   * - ss_cold
     - 48.3 - j12.8
     - 32.3
     - 148 (4, 9)
     - 4
     - met
   * - ss_cold
     - 59.0 - j11.0
     - 30.5
     - 164 (4, 10)
     - 4
     - met
   * - ss_hot
     - 64.9 + j0.0
     - 39.5
     - 195 (3, 12)
     - 3
     - met
   * - ss_hot
     - 59.0 + j11.0
     - 26.4
     - 163 (3, 10)
     - 3
     - met
   * - ss_hot
     - 48.3 + j12.8
     - 30.7
     - 114 (2, 7)
     - 2
     - met
   * - ss_hot
     - 40.9 + j7.7
     - 32.7
     - 99 (3, 6)
     - 3
     - met
   * - ss_hot
     - 38.5 + j0.0
     - 32.3
     - 84 (4, 5)
     - 4
     - met
   * - ss_hot
     - 40.9 - j7.7
     - 31.3
     - 116 (4, 7)
     - 4
     - met
   * - ss_hot
     - 48.3 - j12.8
     - 34.3
     - 164 (4, 10)
     - 4
     - met
   * - ss_hot
     - 59.0 - j11.0
     - 28.3
     - 180 (4, 11)
     - 4
     - met

24 of 24 cases met, 0 missed or gave no result.
