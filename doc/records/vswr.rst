Isolation over the VSWR 1.3 circle
==================================

Made by ``make record-vswr``, on the Verilog-A model fitted at each corner by the
model bench, whose block runs use the extracted balance network. For each of
16 antennas evenly spaced on the circle (reflection 0.13 at
28 GHz, from angle 0) we searched all 256 codes on the model and give the
best code and its isolation at 28 GHz, against the 25 dB of the
isolation row. Isolation is taken at equal available power at ANT and TX.

tt
--

The model at tt matches the transistors' gain within 0.01 dB. 16 of 16 antennas are met, the least isolation is 27.4 dB, and the best code lies at least 3 LSB from every bank end.

.. list-table::
   :header-rows: 1

   * - Antenna
     - Angle (degrees)
     - Impedance (ohm)
     - Best code
     - Edge distance (LSB)
     - Isolation (dB)
     - Result
   * - 1
     - 0.0
     - 64.9 + j0.0
     - 180
     - 4
     - 27.4
     - met
   * - 2
     - 22.5
     - 63.3 + j6.4
     - 195
     - 3
     - 34.6
     - met
   * - 3
     - 45.0
     - 59.0 + j11.0
     - 163
     - 3
     - 39.3
     - met
   * - 4
     - 67.5
     - 53.6 + j13.1
     - 147
     - 3
     - 35.4
     - met
   * - 5
     - 90.0
     - 48.3 + j12.8
     - 131
     - 3
     - 34.7
     - met
   * - 6
     - 112.5
     - 44.0 + j10.8
     - 115
     - 3
     - 36.2
     - met
   * - 7
     - 135.0
     - 40.9 + j7.7
     - 99
     - 3
     - 43.3
     - met
   * - 8
     - 157.5
     - 39.1 + j4.0
     - 83
     - 3
     - 33.0
     - met
   * - 9
     - 180.0
     - 38.5 + j0.0
     - 84
     - 4
     - 55.0
     - met
   * - 10
     - 202.5
     - 39.1 - j4.0
     - 101
     - 5
     - 33.1
     - met
   * - 11
     - 225.0
     - 40.9 - j7.7
     - 117
     - 5
     - 43.2
     - met
   * - 12
     - 247.5
     - 44.0 - j10.8
     - 133
     - 5
     - 50.2
     - met
   * - 13
     - 270.0
     - 48.3 - j12.8
     - 165
     - 5
     - 37.7
     - met
   * - 14
     - 292.5
     - 53.6 - j13.1
     - 165
     - 5
     - 29.3
     - met
   * - 15
     - 315.0
     - 59.0 - j11.0
     - 196
     - 3
     - 33.9
     - met
   * - 16
     - 337.5
     - 63.3 - j6.4
     - 196
     - 3
     - 38.2
     - met

ss_cold
-------

The model at ss_cold matches the transistors' gain within 0.01 dB. 16 of 16 antennas are met, the least isolation is 26.4 dB, and the best code lies at least 2 LSB from every bank end.

.. list-table::
   :header-rows: 1

   * - Antenna
     - Angle (degrees)
     - Impedance (ohm)
     - Best code
     - Edge distance (LSB)
     - Isolation (dB)
     - Result
   * - 1
     - 0.0
     - 64.9 + j0.0
     - 179
     - 3
     - 41.7
     - met
   * - 2
     - 22.5
     - 63.3 + j6.4
     - 163
     - 3
     - 32.3
     - met
   * - 3
     - 45.0
     - 59.0 + j11.0
     - 147
     - 3
     - 27.6
     - met
   * - 4
     - 67.5
     - 53.6 + j13.1
     - 131
     - 3
     - 26.4
     - met
   * - 5
     - 90.0
     - 48.3 + j12.8
     - 114
     - 2
     - 28.4
     - met
   * - 6
     - 112.5
     - 44.0 + j10.8
     - 99
     - 3
     - 29.1
     - met
   * - 7
     - 135.0
     - 40.9 + j7.7
     - 83
     - 3
     - 33.5
     - met
   * - 8
     - 157.5
     - 39.1 + j4.0
     - 83
     - 3
     - 38.8
     - met
   * - 9
     - 180.0
     - 38.5 + j0.0
     - 84
     - 4
     - 32.9
     - met
   * - 10
     - 202.5
     - 39.1 - j4.0
     - 84
     - 4
     - 41.3
     - met
   * - 11
     - 225.0
     - 40.9 - j7.7
     - 100
     - 4
     - 30.1
     - met
   * - 12
     - 247.5
     - 44.0 - j10.8
     - 116
     - 4
     - 28.7
     - met
   * - 13
     - 270.0
     - 48.3 - j12.8
     - 148
     - 4
     - 32.0
     - met
   * - 14
     - 292.5
     - 53.6 - j13.1
     - 164
     - 4
     - 51.2
     - met
   * - 15
     - 315.0
     - 59.0 - j11.0
     - 164
     - 4
     - 30.8
     - met
   * - 16
     - 337.5
     - 63.3 - j6.4
     - 195
     - 3
     - 29.8
     - met

ss_hot
------

The model at ss_hot matches the transistors' gain within 0.01 dB. 16 of 16 antennas are met, the least isolation is 26.7 dB, and the best code lies at least 1 LSB from every bank end.

.. list-table::
   :header-rows: 1

   * - Antenna
     - Angle (degrees)
     - Impedance (ohm)
     - Best code
     - Edge distance (LSB)
     - Isolation (dB)
     - Result
   * - 1
     - 0.0
     - 64.9 + j0.0
     - 211
     - 2
     - 40.5
     - met
   * - 2
     - 22.5
     - 63.3 + j6.4
     - 195
     - 3
     - 29.8
     - met
   * - 3
     - 45.0
     - 59.0 + j11.0
     - 163
     - 3
     - 26.7
     - met
   * - 4
     - 67.5
     - 53.6 + j13.1
     - 146
     - 2
     - 28.7
     - met
   * - 5
     - 90.0
     - 48.3 + j12.8
     - 114
     - 2
     - 29.8
     - met
   * - 6
     - 112.5
     - 44.0 + j10.8
     - 98
     - 2
     - 28.8
     - met
   * - 7
     - 135.0
     - 40.9 + j7.7
     - 99
     - 3
     - 34.1
     - met
   * - 8
     - 157.5
     - 39.1 + j4.0
     - 83
     - 3
     - 42.3
     - met
   * - 9
     - 180.0
     - 38.5 + j0.0
     - 84
     - 4
     - 32.9
     - met
   * - 10
     - 202.5
     - 39.1 - j4.0
     - 100
     - 4
     - 37.2
     - met
   * - 11
     - 225.0
     - 40.9 - j7.7
     - 116
     - 4
     - 31.1
     - met
   * - 12
     - 247.5
     - 44.0 - j10.8
     - 132
     - 4
     - 29.6
     - met
   * - 13
     - 270.0
     - 48.3 - j12.8
     - 164
     - 4
     - 33.9
     - met
   * - 14
     - 292.5
     - 53.6 - j13.1
     - 180
     - 4
     - 43.7
     - met
   * - 15
     - 315.0
     - 59.0 - j11.0
     - 196
     - 3
     - 28.7
     - met
   * - 16
     - 337.5
     - 63.3 - j6.4
     - 227
     - 1
     - 32.6
     - met

ff_cold
-------

The model at ff_cold matches the transistors' gain within 0.01 dB. 16 of 16 antennas are met, the least isolation is 28.2 dB, and the best code lies at least 2 LSB from every bank end.

.. list-table::
   :header-rows: 1

   * - Antenna
     - Angle (degrees)
     - Impedance (ohm)
     - Best code
     - Edge distance (LSB)
     - Isolation (dB)
     - Result
   * - 1
     - 0.0
     - 64.9 + j0.0
     - 212
     - 2
     - 38.5
     - met
   * - 2
     - 22.5
     - 63.3 + j6.4
     - 196
     - 3
     - 36.3
     - met
   * - 3
     - 45.0
     - 59.0 + j11.0
     - 180
     - 4
     - 28.4
     - met
   * - 4
     - 67.5
     - 53.6 + j13.1
     - 163
     - 3
     - 33.7
     - met
   * - 5
     - 90.0
     - 48.3 + j12.8
     - 147
     - 3
     - 37.6
     - met
   * - 6
     - 112.5
     - 44.0 + j10.8
     - 115
     - 3
     - 39.1
     - met
   * - 7
     - 135.0
     - 40.9 + j7.7
     - 99
     - 3
     - 34.9
     - met
   * - 8
     - 157.5
     - 39.1 + j4.0
     - 100
     - 4
     - 37.0
     - met
   * - 9
     - 180.0
     - 38.5 + j0.0
     - 84
     - 4
     - 36.5
     - met
   * - 10
     - 202.5
     - 39.1 - j4.0
     - 101
     - 5
     - 50.4
     - met
   * - 11
     - 225.0
     - 40.9 - j7.7
     - 118
     - 6
     - 32.9
     - met
   * - 12
     - 247.5
     - 44.0 - j10.8
     - 134
     - 6
     - 35.5
     - met
   * - 13
     - 270.0
     - 48.3 - j12.8
     - 166
     - 5
     - 32.7
     - met
   * - 14
     - 292.5
     - 53.6 - j13.1
     - 197
     - 3
     - 33.5
     - met
   * - 15
     - 315.0
     - 59.0 - j11.0
     - 197
     - 3
     - 39.8
     - met
   * - 16
     - 337.5
     - 63.3 - j6.4
     - 197
     - 3
     - 28.2
     - met
