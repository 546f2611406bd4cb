* arlet-duplex output buffer: npn13G2 emitter followers

.subckt buffer CP CN OUTP OUTN VSINK VDD VSS
* followers, DC coupled from the tank at VDD
XQ5 VDD CP FP VSS npn13G2 Nx=4 selft={selft} $ 4 mA, Vce near 0.9 V
XQ6 VDD CN FN VSS npn13G2 Nx=4 selft={selft} $ as XQ5

* 4 mA sinks, 0.5 V of degeneration keeps Vce under 1.5 V at ff and 85 C
XQ7 FP VSINK SP VSS npn13G2 Nx=4 selft={selft} $ mirrored from the bias cell's sink reference
XQ8 FN VSINK SN VSS npn13G2 Nx=4 selft={selft} $ as XQ7
XR1 SP VSS VSS rppd w=2u l=0.7u b=0 $ 125 ohm, 0.5 V at 4 mA
XR2 SN VSS VSS rppd w=2u l=0.7u b=0 $ as XR1

* series output resistors keep Re(Zout) positive up to 100 GHz
XR3 FP OUTP VSS rppd w=8u l=0.56u b=0 $ 27 ohm, Re(Zout) at least 27 ohm to 100 GHz
XR4 FN OUTN VSS rppd w=8u l=0.56u b=0 $ as XR3
.ends buffer
