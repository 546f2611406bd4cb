arlet-duplex model_receiver: the receiver on transistors at the model's best code
.param selft=1 pd_start=0 pd_end=0 pd_delay=1n
.param ant_ac=1 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
set wr_singlescale
set wr_vecnames
option noopiter
ac lin $&band_points $&band_low $&band_high
let vrx = v(xdut.xrx.rxp) - v(xdut.xrx.rxn)
let vout = v(outp) - v(outn)
wrdata model_receiver_ant.txt vrx vout
destroy all
alter vant acmag = 0
alter vtx acmag = 1
ac lin $&band_points $&band_low $&band_high
let vrx = v(xdut.xrx.rxp) - v(xdut.xrx.rxn)
wrdata model_receiver_tx.txt vrx
destroy all
alter vant acmag = 1
alter vtx acmag = 0
noise v(outp, outn) vant lin $&band_points $&band_low $&band_high
setplot noise1
wrdata model_receiver_noise.txt inoise_spectrum
.endc
.end
