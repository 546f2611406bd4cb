arlet-duplex rx_ip3: two antenna tones at 28.0 and 28.2 GHz, -30 dBm each
* 5 ns holds 140 and 141 cycles
.param selft=1 pd_start=0 pd_end=0 pd_delay=1n
.param tone_emf={sqrt(8 * r_antenna * 1e-3 * pow(10, -30 / 10))}
.param ant_ac=0 ant_amplitude={tone_emf} ant_frequency={carrier} second_amplitude={tone_emf} second_frequency={carrier + ip3_spacing}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
set wr_singlescale
set wr_vecnames
option method=gear
save v(outp) v(outn) v(ant_source)
tran 1p 9n 0 1p
wrdata rx_ip3.txt v(outp) v(outn) v(ant_source)
.endc
.end
