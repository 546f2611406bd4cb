arlet-duplex duplex: TX at 0 dBm on 28.00 GHz and ANT at -50 dBm on 28.25 GHz at the searched code
* 8 ns holds 224 and 226 cycles
.param selft=1 pd_start=0 pd_end=0 pd_delay=1n
.param ant_ac=0 ant_amplitude={sqrt(8 * r_antenna * 1e-3 * pow(10, -50 / 10))} ant_frequency={carrier + ant_offset} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude={sqrt(8 * r_tx * 1e-3)} tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
set wr_singlescale
set wr_vecnames
* The TX tone reaches the LNA input as the residue of two paths that cancel to
* about 1 %, so the integration error must stay well below that. Gear at 1 ps
* damped one path enough to read 11 dB too much isolation. Trapezoidal at
* 0.25 ps agrees with the AC run within 0.1 dB.
option method=trap
save v(outp) v(outn) v(xdut.xrx.rxp) v(xdut.xrx.rxn) v(ant_source) v(tx_source)
tran 0.25p 15n 0 0.25p
wrdata duplex.txt v(outp) v(outn) v(xdut.xrx.rxp) v(xdut.xrx.rxn) v(ant_source) v(tx_source)
.endc
.end
