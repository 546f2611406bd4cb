Coverage of the VSWR 1.3 circle
===============================

Written by ``make coverage`` (``arlet/coverage.py``). The run was::

    signoff sim build/coverage/coverage.toml rx_ac_antenna1 rx_ac_antenna2 rx_ac_antenna3 rx_ac_antenna4 rx_ac_antenna5 rx_ac_antenna6 rx_ac_antenna7 rx_ac_antenna8 --corner tt,ss_cold,ss_hot --out build/coverage/runs -j 3

and signoff reported: Not a sign-off. Schematic of lna, bias, buffer; runs in build/coverage/runs/spec

Each antenna is a series resistor and inductor or capacitor that gives its
impedance at 28 GHz, with 1 Mohm across a series capacitor. Isolation is read
at the best of all 256 codes, found by the composed search and read from the
whole receiver at that code, with the antenna's available power taken from its
own resistance. The best code must lie at least two LSB inside both ends of both
banks. Both banks' ground returns are carried at the layout's estimates.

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
     - 40.3
     - 163 (3, 10)
     - 3
     - met
   * - tt
     - 59.0 + j11.0
     - 26.0
     - 146 (2, 9)
     - 2
     - met
   * - tt
     - 48.3 + j12.8
     - 31.2
     - 98 (2, 6)
     - 2
     - met
   * - tt
     - 40.9 + j7.7
     - 29.1
     - 66 (2, 4)
     - 2
     - met
   * - tt
     - 38.5 + j0.0
     - 33.5
     - 67 (3, 4)
     - 3
     - met
   * - tt
     - 40.9 - j7.7
     - 34.7
     - 84 (4, 5)
     - 4
     - met
   * - tt
     - 48.3 - j12.8
     - 38.1
     - 132 (4, 8)
     - 4
     - met
   * - tt
     - 59.0 - j11.0
     - 27.7
     - 148 (4, 9)
     - 4
     - met
   * - ss_cold
     - 64.9 + j0.0
     - 25.1
     - 147 (3, 9)
     - 3
     - met
   * - ss_cold
     - 59.0 + j11.0
     - 34.6
     - 130 (2, 8)
     - 2
     - met
   * - ss_cold
     - 48.3 + j12.8
     - 42.5
     - 98 (2, 6)
     - 2
     - met
   * - ss_cold
     - 40.9 + j7.7
     - 33.6
     - 66 (2, 4)
     - 2
     - met
   * - ss_cold
     - 38.5 + j0.0
     - 45.8
     - 67 (3, 4)
     - 3
     - met
   * - ss_cold
     - 40.9 - j7.7
     - 33.6
     - 84 (4, 5)
     - 4
     - met
   * - ss_cold
     - 48.3 - j12.8
     - 29.5
     - 116 (4, 7)
     - 4
     - met
   * - ss_cold
     - 59.0 - j11.0
     - 39.1
     - 147 (3, 9)
     - 3
     - met
   * - ss_hot
     - 64.9 + j0.0
     - 25.3
     - 178 (2, 11)
     - 2
     - met
   * - ss_hot
     - 59.0 + j11.0
     - 38.4
     - 130 (2, 8)
     - 2
     - met
   * - ss_hot
     - 48.3 + j12.8
     - 42.6
     - 98 (2, 6)
     - 2
     - met
   * - ss_hot
     - 40.9 + j7.7
     - 33.1
     - 66 (2, 4)
     - 2
     - met
   * - ss_hot
     - 38.5 + j0.0
     - 37.7
     - 67 (3, 4)
     - 3
     - met
   * - ss_hot
     - 40.9 - j7.7
     - 33.7
     - 100 (4, 6)
     - 4
     - met
   * - ss_hot
     - 48.3 - j12.8
     - 28.9
     - 132 (4, 8)
     - 4
     - met
   * - ss_hot
     - 59.0 - j11.0
     - 41.7
     - 179 (3, 11)
     - 3
     - met

24 of 24 cases met, 0 missed or gave no result.
