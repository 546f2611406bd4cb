arlet-duplex model_duplex: the receiver model with TX on 28.00 GHz and ANT at -50 dBm on 28.25 GHz
* 8 ns holds 224 and 226 cycles; the TX power comes from tx_dbm
.param selft=1 pd_start=0 pd_end=0 pd_delay=1n tx_dbm=0
.param ant_ac=0 ant_amplitude={sqrt(8 * r_antenna * 1e-3 * pow(10, -50 / 10))} ant_frequency={carrier + ant_offset} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude={sqrt(8 * r_tx * 1e-3 * pow(10, tx_dbm / 10))} tx_frequency={carrier}
.include benches/sources.spice
.include spice/arlet_rx_model.spice
.include model_cards.spice
Xmodel tx ant outp outn arlet_rx_model code={code}

.control
set wr_singlescale
set wr_vecnames
* trapezoidal at 0.25 ps, as in duplex.sp, for the cancelled TX path
option method=trap
save v(outp) v(outn) v(ant_source) v(tx_source)
tran 0.25p 15n 0 0.25p
wrdata model_duplex.txt v(outp) v(outn) v(ant_source) v(tx_source)
.endc
.end
