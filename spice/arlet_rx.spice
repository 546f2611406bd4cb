* arlet-duplex receiver top level

* hybrid windings and the balance network's inductors, shared with the model
.param hybrid_primary = 215p hybrid_secondary = 300p
.param series_inductance = 190p bal_strip = 8.3p term_strip = 8.6p
.param c1_return = 12.1p c2_return = 12.1p term_return = 15.2p

* The core with each bank's ground return, from its plane to the macro's
* ground, as make layout estimates it. Every bit of a bank shares its return,
* so it sits in series with that bank alone, and the termination's return in
* series with the termination alone.
.subckt grounded_core BAL TERM B0 B1 B2 B3 B4 B5 B6 B7 VDD12 VSS
Xcore BAL TERM B0 B1 B2 B3 B4 B5 B6 B7 VDD12 VSS GROUND_C1 GROUND_C2 GROUND_T balance_core
Xreturn_c1 GROUND_C1 VSS inductor l={c1_return} $ C1 return, make layout checks this estimate
Xreturn_c2 GROUND_C2 VSS inductor l={c2_return} $ C2 return, likewise
Xreturn_term GROUND_T VSS inductor l={term_return} $ termination return, likewise
.ends grounded_core

* The drawn core with Lser between its banks. Magic extracts no inductance, so
* the strips inside the core from BAL and TERM to their bits are carried here
* from the layout's estimates.
.subckt balance_network BAL B0 B1 B2 B3 B4 B5 B6 B7 VDD12 VSS
Xstrip_bal BAL BAL_CORE inductor l={bal_strip} $ BAL strip, make layout checks this estimate
Xlser BAL TERM_OUTER inductor l={series_inductance} $ with the TERM strip 199 pH, codes inside both banks
Xstrip_term TERM_OUTER TERM_CORE inductor l={term_strip} $ TERM strip, make layout checks this estimate
Xcore BAL_CORE TERM_CORE B0 B1 B2 B3 B4 B5 B6 B7 VDD12 VSS grounded_core
.ends balance_network

* the LNA's lumped degeneration and tank, and the buffer's sinks' sense node
.param degeneration = 60p tank = 400p

* Routes of the LNA's and buffer's ports, as make layout estimates them. Each
* emitter's route and the return beside it form one loop, carried in series with
* its degeneration. The returns meet in the LNA's ground, which carries only
* common-mode current to VSS.
.param lna_base = 1.1p lna_emitter_loop = 2.7p lna_emitter_common = 0.5p lna_collector = 11.2p
.param buffer_input = 0.5p buffer_output = 0.4p

* the LNA's ports to its degeneration, tank and the buffer's input
.subckt lna_passives RXP RXP_PIN RXN RXN_PIN EP EN CP_PIN CN_PIN CP CN VDD VSS
Xbase_p RXP RXP_PIN inductor l={lna_base} $ base route, make layout checks this estimate
Xbase_n RXN RXN_PIN inductor l={lna_base}
Xemitter_p EP EP_LUMPED inductor l={lna_emitter_loop} $ emitter loop with its return, likewise
Xemitter_n EN EN_LUMPED inductor l={lna_emitter_loop}
Xle_p EP_LUMPED EMITTER_GROUND inductor l={degeneration} $ about 100 ohm real input a side
Xle_n EN_LUMPED EMITTER_GROUND inductor l={degeneration}
Xemitter_common EMITTER_GROUND VSS inductor l={lna_emitter_common} $ shared return, likewise
Xcollector_p CP_PIN CP inductor l={lna_collector} $ collector route, likewise
Xcollector_n CN_PIN CN inductor l={lna_collector}
Xtank_p VDD CP inductor l={tank} $ with the 200 ohm loads, 10.5 to 13 dB at 28 GHz
Xtank_n VDD CN inductor l={tank}
.ends lna_passives

* the buffer's input and output routes
.subckt buffer_routes CP CP_PIN CN CN_PIN OUTP_PIN OUTP OUTN_PIN OUTN
Xinput_p CP CP_PIN inductor l={buffer_input} $ make layout checks this estimate
Xinput_n CN CN_PIN inductor l={buffer_input}
Xoutput_p OUTP_PIN OUTP inductor l={buffer_output} $ likewise
Xoutput_n OUTN_PIN OUTN inductor l={buffer_output}
.ends buffer_routes

* LNA with its degeneration and tank, the buffer and the bias cell: the block
* that the model's transconductor stands for
.subckt amplifier RXP RXN OUTP OUTN CT CTS VSINK VSINKS PD IREF VDD VDD12 VSS
Xlna RXP_PIN RXN_PIN EP EN CP_PIN CN_PIN VCAS VDD VSS lna
Xlna_passives RXP RXP_PIN RXN RXN_PIN EP EN CP_PIN CN_PIN CP CN VDD VSS lna_passives
Xbuffer CP_BUFFER CN_BUFFER OUTP_PIN OUTN_PIN VSINK VDD VSS buffer
Xbuffer_routes CP CP_BUFFER CN CN_BUFFER OUTP_PIN OUTP OUTN_PIN OUTN buffer_routes
Xbias IREF PD CT CTS VCAS VSINK VSINKS VDD VDD12 VSS bias
.ends amplifier

* The receiver but its balance network, which meets it at BAL, with the bias
* loops' sense nodes brought out, the replica's CTS beside CT and the sink
* reference's VSINKS beside VSINK, so that the loop-gain bench can break each
* loop there. The code search composes the balance network with this at BAL.
.subckt receiver TX ANT BAL OUTP OUTN PD IREF CT CTS VSINK VSINKS VDD VDD12 VSS
* hybrid match, mirrored on the ANT and BAL sides so that balance is Z_BAL = Z_ANT
XC_ant ANT HA cap_cmim w=8.5u l=8.5u $ 110 fF, fitted with the windings for least loss
XC_bal BAL HB cap_cmim w=8.5u l=8.5u $ mirror of XC_ant
Xhybrid HA HB TX RXP RXN CT hybrid lp={hybrid_primary} ls={hybrid_secondary} $ 4.0 dB ANT to LNA input, S11 under -12 dB

Xamplifier RXP RXN OUTP OUTN CT CTS VSINK VSINKS PD IREF VDD VDD12 VSS amplifier
.ends receiver

* the macro: the replica senses CT at the centre tap, the sink reference VSINK
.subckt arlet_rx TX ANT OUTP OUTN B0 B1 B2 B3 B4 B5 B6 B7 PD IREF VDD VDD12 VSS
Xrx TX ANT BAL OUTP OUTN PD IREF CT CT VSINK VSINK VDD VDD12 VSS receiver
Xbalance BAL B0 B1 B2 B3 B4 B5 B6 B7 VDD12 VSS balance_network
.ends arlet_rx
