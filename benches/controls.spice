* arlet-duplex bench supplies, reference generator, power-down and balance code
.include benches/constants.spice

* supplies
Vdd vdd 0 {vdd}
Vdd12 vdd12 0 {vdd12}

* reference current from VDD, 1 Mohm output resistance
* The current falls smoothly to zero as the pin rises to VDD, so that the
* generator draws nothing at compliance when the receiver opens IREF. Its knee
* of 0.3 V is a mirror's headroom. A 30 mV knee left ngspice without a
* power-down operating point at ss_hot.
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

.include benches/code_bits.spice
