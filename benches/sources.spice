* arlet-duplex bench sources and loads around the receiver
.include spice/passives.spice
.include spice/arlet_rx.spice

* supplies
Vdd vdd 0 {vdd}
Vdd12 vdd12 0 {vdd12}

* antenna, noiseless so that .noise refers the output to a 290 K source
* antenna = 0 is 50 ohm, and 1 to 8 are antennas 45 degrees apart on the VSWR
* 1.3 circle at 28 GHz, a series resistor with an inductor or a capacitor. 1 Mohm
* across the capacitor keeps a DC path at ANT. A 50 ohm antenna has no series
* element at all, because a vanishing one would resonate near 1 THz.
.param antenna = 0
.param antenna_gamma = {antenna > 0 ? 0.13 : 0}
.param antenna_angle = {(antenna - 1) * 3.14159265 / 4}
.param antenna_scale = {1 - 2 * antenna_gamma * cos(antenna_angle) + antenna_gamma * antenna_gamma}
.param antenna_resistance = {50 * (1 - antenna_gamma * antenna_gamma) / antenna_scale}
.param antenna_reactance = {100 * antenna_gamma * sin(antenna_angle) / antenna_scale}
.param antenna_omega = {2 * 3.14159265 * 28e9}
.csparam antenna_resistance = {antenna_resistance}
Vant ant_source ant_second dc 0 ac {ant_ac} sin(0 {ant_amplitude} {ant_frequency})
Vant_second ant_second 0 dc 0 sin(0 {second_amplitude} {second_frequency})
Rant ant_source ant_series {antenna_resistance} noisy=0
.if (antenna_reactance > 0.01)
Lant ant_series ant {antenna_reactance / antenna_omega}
.elseif (antenna_reactance < -0.01)
Cant ant_series ant {-1 / (antenna_omega * antenna_reactance)}
Rant_dc ant_series ant 1meg noisy=0
.else
Vant_series ant_series ant 0
.endif

* power amplifier
Vtx tx_source 0 dc 0 ac {tx_ac} sin(0 {tx_amplitude} {tx_frequency})
Rtx tx_source tx 25

* mixer input; its noise belongs to the mixer's noise figure
Rload outp outn 100 noisy=0
Cload_p outp 0 20f
Cload_n outn 0 20f

* reference current from VDD, 1 Mohm output resistance
* The current falls smoothly to zero as the pin rises to VDD, so that the
* generator draws nothing at compliance when the receiver opens IREF. Its knee
* of 0.3 V is a mirror's headroom. A 30 mV knee left ngspice without a
* power-down operating point at ss_hot.
.param reference_current = 100u
Breference vdd iref i = {reference_current} * tanh((v(vdd) - v(iref)) / 0.3)
Rreference iref vdd 1meg

* power-down through 1 kohm with 100 ps edges
Vpd pd_source 0 pulse({pd_start} {pd_end} {pd_delay} 100p 100p 1 2)
Rpd pd_source pd 1k

* balance code, static during every run, through 1 kohm
Vb0 b0_source 0 {vdd12*code_b0}
Vb1 b1_source 0 {vdd12*code_b1}
Vb2 b2_source 0 {vdd12*code_b2}
Vb3 b3_source 0 {vdd12*code_b3}
Vb4 b4_source 0 {vdd12*code_b4}
Vb5 b5_source 0 {vdd12*code_b5}
Vb6 b6_source 0 {vdd12*code_b6}
Vb7 b7_source 0 {vdd12*code_b7}
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k
Rb4 b4_source b4 1k
Rb5 b5_source b5 1k
Rb6 b6_source b6 1k
Rb7 b7_source b7 1k

* code bits
.param code_b0 = {floor(code/1) - 2*floor(code/2)}
.param code_b1 = {floor(code/2) - 2*floor(code/4)}
.param code_b2 = {floor(code/4) - 2*floor(code/8)}
.param code_b3 = {floor(code/8) - 2*floor(code/16)}
.param code_b4 = {floor(code/16) - 2*floor(code/32)}
.param code_b5 = {floor(code/32) - 2*floor(code/64)}
.param code_b6 = {floor(code/64) - 2*floor(code/128)}
.param code_b7 = {floor(code/128) - 2*floor(code/256)}
