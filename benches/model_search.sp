arlet-duplex model_search: the receiver model at all 256 codes from 26 to 30 GHz
.param selft=1 code=0 pd_start=0 pd_end=0 pd_delay=1n
.param ant_ac=1 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
.include spice/arlet_rx_model.spice
.include model_cards.spice
Xmodel tx ant outp outn arlet_rx_model code=0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
let code = 0
while code < 256
  alter n.xmodel.nbalance code = $&code
  alter vant acmag = 1
  alter vtx acmag = 0
  ac lin $&band_points $&band_low $&band_high
  let codes = 0*real(frequency) + code
  let vrx_ant = v(xmodel.rxp) - v(xmodel.rxn)
  set ant_plot = $curplot
  alter vant acmag = 0
  alter vtx acmag = 1
  ac lin $&band_points $&band_low $&band_high
  let codes = 0*real(frequency) + code
  let vrx_ant = {$ant_plot}.vrx_ant
  let vrx_tx = v(xmodel.rxp) - v(xmodel.rxn)
  wrdata model_search.txt codes vrx_ant vrx_tx
  destroy all
  let code = code + 1
end
.endc
.end
