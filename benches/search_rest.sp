arlet-duplex search_rest: the receiver without its balance network, driven from ANT, TX and BAL
* BAL is held by a voltage source: at 0 V while ANT or TX drives, its current
* is the rest's short-circuit current there, and at 1 V with both sources off,
* its current is the rest's admittance at BAL.
.param selft=1 code=0 pd_start=0 pd_end=0 pd_delay=1n
.param ant_ac=0 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant bal outp outn pd iref ct ct vsink vsink vdd vdd12 0 receiver
Vbal bal 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
* Direct Newton iteration never converges on the bias cell from a cold start,
* so every operating point goes straight to gmin stepping.
option noopiter
let drive = 0
while drive < 3
  let ant_on = drive eq 0
  let tx_on = drive eq 1
  let bal_on = drive eq 2
  alter vant acmag = $&ant_on
  alter vtx acmag = $&tx_on
  alter vbal acmag = $&bal_on
  ac lin 1 $&carrier $&carrier
  let drives = 0*real(frequency) + drive
  let vrx = v(xdut.rxp) - v(xdut.rxn)
  let ibal = i(vbal)
  let ant_resistance = 0*real(frequency) + const.antenna_resistance
  wrdata search_rest.txt drives vrx ibal ant_resistance
  destroy all
  setplot const
  let drive = drive + 1
end
.endc
.end
