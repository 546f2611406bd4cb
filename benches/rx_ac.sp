arlet-duplex rx_ac: isolation over all 256 balance codes, then gain, noise figure and S11 at the best
.param selft=1 code=0 pd_start=0 pd_end=0 pd_delay=1n
.param ant_ac=1 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
set wr_singlescale
set wr_vecnames
set appendwrite
* Direct Newton iteration never converges on the bias cell from a cold start,
* so every operating point goes straight to gmin stepping.
option noopiter
op
let level = v(vdd12)
set supply12 = $&level
destroy all
setplot const
let best_code = 0
let best_iso = -1000
let code = 0
while code < 256
  let weight = 1
  let bit = 0
  while bit < 8
    let level = $supply12 * (floor(code/weight) - 2*floor(code/(2*weight)))
    alter vb$&bit dc = $&level
    let weight = weight * 2
    let bit = bit + 1
  end

  * ANT and TX drives at the carrier, equal available power from r_antenna and r_tx
  alter vant acmag = 1
  alter vtx acmag = 0
  ac lin 1 $&carrier $&carrier
  let ant_rx = v(xdut.xrx.rxp) - v(xdut.xrx.rxn)
  set ant_plot = $curplot
  alter vant acmag = 0
  alter vtx acmag = 1
  ac lin 1 $&carrier $&carrier
  let codes = 0*real(frequency) + code
  let ant_resistance = 0*real(frequency) + const.antenna_resistance
  let vrx_ant = {$ant_plot}.ant_rx
  let vrx_tx = v(xdut.xrx.rxp) - v(xdut.xrx.rxn)
  wrdata rx_ac_codes.txt codes ant_resistance vrx_ant vrx_tx
  let iso = db(vrx_ant/vrx_tx) + 10*log10(ant_resistance/r_tx)
  set tx_plot = $curplot
  setplot const
  let iso_now = {$tx_plot}.iso
  if iso_now > best_iso
    let best_iso = iso_now
    let best_code = code
  end
  destroy all
  let code = code + 1
end

* the best code: S11 band, gain and noise
let weight = 1
let bit = 0
while bit < 8
  let level = $supply12 * (floor(best_code/weight) - 2*floor(best_code/(2*weight)))
  alter vb$&bit dc = $&level
  let weight = weight * 2
  let bit = bit + 1
end
alter vant acmag = 1
alter vtx acmag = 0
let band_low = carrier - 1e9
let band_high = carrier + 1e9
ac lin 5 $&band_low $&band_high
let codes = 0*real(frequency) + best_code
let iant = -i(vant)
let vout = v(outp) - v(outn)
wrdata rx_ac_best.txt codes v(ant) iant vout
destroy all

* noise, referred to the noiseless ANT source
noise v(outp, outn) vant lin 1 $&carrier $&carrier
setplot noise1
let codes = 0*frequency + best_code
wrdata rx_ac_noise.txt codes inoise_spectrum onoise_spectrum
.endc
.end
