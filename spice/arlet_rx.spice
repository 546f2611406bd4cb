* arlet-duplex receiver top level

* The drawn core with Lser between its banks. Magic extracts no inductance, so
* the strips inside the core from BAL and TERM to their bits are carried here
* from the layout's estimates.
.subckt balance_network BAL B0 B1 B2 B3 B4 B5 B6 B7 VDD12 VSS
Xstrip_bal BAL BAL_CORE inductor l=8.3p $ BAL strip, make layout checks this estimate
Xlser BAL TERM_OUTER inductor l=190p $ with the TERM strip 199 pH, codes inside both banks
Xstrip_term TERM_OUTER TERM_CORE inductor l=8.6p $ TERM strip, make layout checks this estimate
Xcore BAL_CORE TERM_CORE B0 B1 B2 B3 B4 B5 B6 B7 VDD12 VSS balance_core
.ends balance_network

* The receiver with the replica's centre-tap sense brought out as CTS, so that
* the loop-gain bench can break the bias loop there.
.subckt receiver TX ANT OUTP OUTN B0 B1 B2 B3 B4 B5 B6 B7 PD IREF CT CTS VDD VDD12 VSS
* hybrid match, mirrored on the ANT and BAL sides so that balance is Z_BAL = Z_ANT
XC_ant ANT HA cap_cmim w=8.5u l=8.5u $ 110 fF, fitted with the windings for least loss
XC_bal BAL HB cap_cmim w=8.5u l=8.5u $ mirror of XC_ant
Xhybrid HA HB TX RXP RXN CT hybrid lp=215p ls=300p $ 4.0 dB ANT to LNA input, S11 under -12 dB

Xbalance BAL B0 B1 B2 B3 B4 B5 B6 B7 VDD12 VSS balance_network

* LNA with its degeneration and tank
Xlna RXP RXN EP EN CP CN VCAS VDD VSS lna
Xle_p EP VSS inductor l=60p $ about 100 ohm real input a side
Xle_n EN VSS inductor l=60p
Xtank_p VDD CP inductor l=400p $ with the 200 ohm loads, 10 to 12 dB at 28 GHz
Xtank_n VDD CN inductor l=400p

Xbuffer CP CN OUTP OUTN VSINK VDD VSS buffer

Xbias IREF PD CT CTS VCAS VSINK VDD VDD12 VSS bias
.ends receiver

* the macro: the replica senses CT at the centre tap
.subckt arlet_rx TX ANT OUTP OUTN B0 B1 B2 B3 B4 B5 B6 B7 PD IREF VDD VDD12 VSS
Xrx TX ANT OUTP OUTN B0 B1 B2 B3 B4 B5 B6 B7 PD IREF CT CT VDD VDD12 VSS receiver
.ends arlet_rx
