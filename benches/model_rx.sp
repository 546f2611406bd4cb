arlet-duplex model_rx: the receiver model at one code, gain, noise and compression
.param selft=1 pd_start=0 pd_end=0 pd_delay=1n
.param ant_ac=1 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
.include spice/arlet_rx_model.spice
.include model_cards.spice
Xmodel tx ant outp outn arlet_rx_model code={code}

.control
set wr_singlescale
set wr_vecnames
ac lin $&band_points $&band_low $&band_high
let vrx = v(xmodel.rxp) - v(xmodel.rxn)
let vout = v(outp) - v(outn)
wrdata model_rx_ant.txt vrx vout
destroy all
noise v(outp, outn) vant lin $&band_points $&band_low $&band_high
setplot noise1
wrdata model_rx_noise.txt inoise_spectrum
destroy all

* compression: an antenna tone at the carrier at each peak emf, the last 1 ns holds 28 cycles
set appendwrite
foreach emf 0.01 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0 1.2 1.5
  alter @vant[sin] = [ 0 $emf $&carrier ]
  save v(outp) v(outn) v(ant_source)
  tran 1p 2n 0 1p
  let emf = 0*time + $emf
  let vout = v(outp) - v(outn)
  wrdata model_rx_tone.txt emf vout
  destroy all
end
.endc
.end
