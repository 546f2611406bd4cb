RX gain compression under TX leakage
====================================

Made by ``make record-compression``. A TX tone at 28.00 GHz and an ANT tone at
-50 dBm on 28.25 GHz drive the Verilog-A model, fitted at each corner by the
model bench from block runs on the extracted balance network, at the
model's best code. The gain is the ANT tone's transducer gain to the 100 ohm
load, and the compression is its fall from the gain at -10 dBm TX.
The model's bank is linear. Above the TX power at which the transistor
balance network's Z_BAL moves by more than 0.05 in reflection coefficient
(``make record-bank``, tt and ss_hot), the model's points are outside the
model and are marked so. The bank record did not run at ss_cold and ff_cold,
and those columns say so.

.. list-table::
   :header-rows: 1

   * - TX power (dBm)
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_cold (dB)
   * - -10.0
     - +0.00
     - +0.00 (bank not measured)
     - +0.00
     - +0.00 (bank not measured)
   * - -7.5
     - -0.00
     - -0.00 (bank not measured)
     - -0.00
     - -0.00 (bank not measured)
   * - -5.0
     - -0.00
     - -0.01 (bank not measured)
     - -0.00
     - -0.01 (bank not measured)
   * - -2.5
     - -0.00
     - -0.01 (bank not measured)
     - -0.01
     - -0.01 (bank not measured)
   * - +0.0
     - -0.00
     - -0.02 (bank not measured)
     - -0.01
     - -0.02 (bank not measured)
   * - +2.5
     - -0.00
     - -0.04 (bank not measured)
     - -0.02
     - -0.04 (bank not measured)
   * - +5.0
     - -0.00
     - -0.07 (bank not measured)
     - -0.04
     - -0.07 (bank not measured)
   * - +7.5
     - -0.01
     - -0.13 (bank not measured)
     - -0.07
     - -0.13 (bank not measured)
   * - +10.0
     - -0.01
     - -0.23 (bank not measured)
     - -0.13
     - -0.23 (bank not measured)
   * - +12.5
     - -0.02
     - -0.40 (bank not measured)
     - -0.23
     - -0.41 (bank not measured)
   * - +15.0
     - -0.04
     - -0.70 (bank not measured)
     - -0.41
     - -0.71 (bank not measured)

Codes: tt 132, ss_cold 131, ss_hot 147, ff_cold 148.

Checks on transistors at tt
---------------------------

The receiver on transistors (schematic, extracted balance network) in the
full-duplex transient of ``benches/duplex.sp`` at the same code, against
the model.

.. list-table::
   :header-rows: 1

   * - TX power (dBm)
     - Model gain (dB)
     - Transistor gain (dB)
     - Difference (dB)
   * - -10.0
     - 11.21
     - 11.29
     - -0.08
   * - +5.0
     - 11.21
     - 11.33
     - -0.13
   * - +15.0
     - 11.17
     - 11.36
     - -0.19
