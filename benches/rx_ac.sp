arlet-duplex rx_ac: isolation, gain, noise figure and S11 of the whole receiver at one code
* at the code that the composed search chose, which arlet/receiver.py sets
.param selft=1 pd_start=0 pd_end=0 pd_delay=1n
.param ant_ac=1 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
set wr_singlescale
set wr_vecnames
* Direct Newton iteration never converges on the bias cell from a cold start,
* so every operating point goes straight to gmin stepping.
option noopiter

* ANT and TX drives at the carrier, equal available power from r_antenna and r_tx
alter vant acmag = 1
alter vtx acmag = 0
ac lin 1 $&carrier $&carrier
let ant_rx = v(xdut.xrx.rxp) - v(xdut.xrx.rxn)
set ant_plot = $curplot
alter vant acmag = 0
alter vtx acmag = 1
ac lin 1 $&carrier $&carrier
let codes = 0*real(frequency) + const.code
let ant_resistance = 0*real(frequency) + const.antenna_resistance
let vrx_ant = {$ant_plot}.ant_rx
let vrx_tx = v(xdut.xrx.rxp) - v(xdut.xrx.rxn)
wrdata rx_ac_isolation.txt codes ant_resistance vrx_ant vrx_tx
destroy all

* S11 band and gain
alter vant acmag = 1
alter vtx acmag = 0
let band_low = carrier - 1e9
let band_high = carrier + 1e9
ac lin 5 $&band_low $&band_high
let codes = 0*real(frequency) + const.code
let iant = -i(vant)
let vout = v(outp) - v(outn)
wrdata rx_ac_best.txt codes v(ant) iant vout
destroy all

* noise, referred to the noiseless ANT source
noise v(outp, outn) vant lin 1 $&carrier $&carrier
setplot noise1
let codes = 0*frequency + const.code
wrdata rx_ac_noise.txt codes inoise_spectrum onoise_spectrum
.endc
.end
