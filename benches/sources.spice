* arlet-duplex bench sources and loads around the receiver
.include spice/passives.spice
.include spice/arlet_rx.spice
.include benches/controls.spice

* antenna, noiseless so that .noise refers the output to a 290 K source
* antenna = 0 is r_antenna alone, and 1 to antenna_points are antennas evenly
* spaced on the VSWR 1.3 circle at 28 GHz, from angle 0, each a series resistor
* with an inductor or a capacitor. 1 Mohm across the capacitor keeps a DC path
* at ANT. A matched antenna has no series element at all, because a vanishing
* one would resonate near 1 THz.
.param antenna = 0 antenna_points = 8
.param antenna_gamma = {antenna > 0 ? antenna_reflection : 0}
.param antenna_angle = {(antenna - 1) * 2 * 3.14159265 / antenna_points}
.param antenna_scale = {1 - 2 * antenna_gamma * cos(antenna_angle) + antenna_gamma * antenna_gamma}
.param antenna_resistance = {r_antenna * (1 - antenna_gamma * antenna_gamma) / antenna_scale}
.param antenna_reactance = {2 * r_antenna * antenna_gamma * sin(antenna_angle) / antenna_scale}
.param antenna_omega = {2 * 3.14159265 * carrier}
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
Rtx tx_source tx {r_tx}

.include benches/load.spice
