arlet-duplex model_amplifier: the LNA, buffer and bias driven at the LNA input, for the model's fit
* The two input sources hold RXP and RXN on CT at DC, as the hybrid's secondary
* does, and drive them apart by the differential input voltage.
.param selft=1 code=0 pd_start=0 pd_end=0 pd_delay=1n
.param amplitude=0
.include spice/passives.spice
.include spice/arlet_rx.spice
.include benches/controls.spice
Xamplifier rxp rxn outp outn ct ct vsink vsink pd iref vdd vdd12 0 amplifier

* input, 1 V differential in AC
Vin_p rxp ct dc 0 ac 0.5 sin(0 {amplitude/2} {carrier})
Vin_n ct rxn dc 0 ac 0.5 sin(0 {amplitude/2} {carrier})

* mixer input, and a test current for the output admittance
.include benches/load.spice
Iout outn outp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option noopiter

* forward: input admittance and gain into the load
ac lin $&band_points $&band_low $&band_high
let iin = -i(vin_p)
let vout = v(outp) - v(outn)
wrdata model_amplifier_forward.txt iin vout
destroy all

* output: the load in parallel with the amplifier's output admittance
alter vin_p acmag = 0
alter vin_n acmag = 0
alter iout acmag = 1
ac lin $&band_points $&band_low $&band_high
let vout = v(outp) - v(outn)
wrdata model_amplifier_output.txt vout
destroy all
alter iout acmag = 0
alter vin_p acmag = 0.5
alter vin_n acmag = 0.5

* noise with the input shorted by the sources, referred to the input later
noise v(outp, outn) vin_p lin 1 $&carrier $&carrier
setplot noise1
wrdata model_amplifier_noise.txt onoise_spectrum
destroy all

* compression: a 28 GHz tone at each amplitude a side, settled within 1 ns,
* and the last 1 ns holds 28 cycles
set appendwrite
option method=gear
foreach amplitude 0.01 0.06 0.1 0.13 0.16 0.2
  alter @vin_p[sin] = [ 0 $amplitude $&carrier ]
  alter @vin_n[sin] = [ 0 $amplitude $&carrier ]
  save v(outp) v(outn) v(rxp) v(rxn)
  tran 1p 2n 0 1p
  let drive = 0*time + 2*$amplitude
  let vin = v(rxp) - v(rxn)
  let vout = v(outp) - v(outn)
  wrdata model_amplifier_tone.txt drive vin vout
  destroy all
end
.endc
.end
