* arlet-duplex LNA: differential npn13G2 cascode

.subckt lna RXP RXN EP EN CP CN VCAS VDD VSS
* input pair
XQ1 XP RXP EP VSS npn13G2 Nx=4 selft={selft} $ 1 mA an emitter, fT near 320 GHz
XQ2 XN RXN EN VSS npn13G2 Nx=4 selft={selft} $ as XQ1

* cascodes
XQ3 CP VCAS XP VSS npn13G2 Nx=4 selft={selft} $ same density, Vce 1.3 V at 2.625 V
XQ4 CN VCAS XN VSS npn13G2 Nx=4 selft={selft} $ as XQ3

* power-down path of the cascode emitters
* When VCAS falls to VSS in power-down, the cascodes' base-emitter capacitance
* pulls XP and XN about 0.3 V below VSS, and with both devices off nothing
* brings them back. 100 kohm returns them with a time constant of about 8 ns
* and takes 12 uA, a third of a percent of the branch, when biased.
XR3 XP VSS VSS rhigh w=0.5u l=31u $ 100 kohm
XR4 XN VSS VSS rhigh w=0.5u l=31u $ as XR3

* cascode base decoupling, 5 ohm at 28 GHz
XC1 VCAS VSS cap_cmim w=26u l=26u $ 1 pF, under the 1.7 pF that VCAS settling allows

* tank loads to VDD set gain and bandwidth, and damp the common mode too,
* which a resistor across the collectors would leave at the full tank Q
XR1 CP VDD VSS rppd w=2u l=1.3u b=0 $ 200 ohm, about 12 dB receiver gain at tt
XR2 CN VDD VSS rppd w=2u l=1.3u b=0 $ as XR1
.ends lna
