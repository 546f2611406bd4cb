arlet-duplex bank_large_signal: impedance into BAL of the balance network, small-signal and at one TX power
* code and tx_dbm come from signoff sim --at and have no defaults here, so a
* run without them fails.
* BAL mirrors ANT, so its drive comes from r_antenna
.include benches/constants.spice
* BAL has tx_to_bal less available than the TX port
.param bal_dbm={tx_dbm - tx_to_bal}
.param amplitude={sqrt(8*r_antenna*1e-3*10^(bal_dbm/10))}
.csparam run_code={code}
.csparam run_tx_dbm={tx_dbm}
.include spice/passives.spice
.include spice/arlet_rx.spice
Xdut bal b0 b1 b2 b3 b4 b5 b6 b7 vdd12 0 balance_network

Vdd12 vdd12 0 {vdd}

* 50 ohm drive at BAL, with an ammeter into BAL
Vbal source 0 dc 0 ac 1 sin(0 {amplitude} {carrier})
Rbal source drive {r_antenna}
Vport drive bal 0

* code bits through 1 kohm
.include benches/code_bits.spice
Vb0 b0_source 0 {vdd*code_b0}
Vb1 b1_source 0 {vdd*code_b1}
Vb2 b2_source 0 {vdd*code_b2}
Vb3 b3_source 0 {vdd*code_b3}
Vb4 b4_source 0 {vdd*code_b4}
Vb5 b5_source 0 {vdd*code_b5}
Vb6 b6_source 0 {vdd*code_b6}
Vb7 b7_source 0 {vdd*code_b7}
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k
Rb4 b4_source b4 1k
Rb5 b5_source b5 1k
Rb6 b6_source b6 1k
Rb7 b7_source b7 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save v(bal) v(source) i(vport)
ac lin 1 $&carrier $&carrier
let codes = 0*real(frequency) + run_code
let current = i(vport)
wrdata bank_large_signal_ac.txt codes v(bal) current
destroy all

* Steps of at most 0.1 ps, because Gear integration at 0.5 ps moved Gamma at
* BAL by 0.007 from the AC run's at -10 dBm TX (tt, code 132).
tran 0.5p 3n 0 0.1p
let codes = 0*time + run_code
let tx_dbm = 0*time + run_tx_dbm
let current = i(vport)
wrdata bank_large_signal_tran.txt codes tx_dbm v(bal) v(source) current
.endc
.end
