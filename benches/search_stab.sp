arlet-duplex search_stab: the receiver without its balance network, ports at ANT, OUT and BAL, 1 to 100 GHz
* BAL is held at 0 V while each port drives, and at 1 V with both ports off.
.param selft=1 code=0 pd_start=0 pd_end=0 pd_delay=1n
.include spice/passives.spice
.include spice/arlet_rx.spice
.include benches/controls.spice
.include benches/ports.spice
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
  let a1 = drive eq 0
  let a2 = 0.5 * (drive eq 1)
  let a3 = drive eq 2
  alter vport1 acmag = $&a1
  alter vport2p acmag = $&a2
  alter vport2n acmag = $&a2
  alter vbal acmag = $&a3
  ac dec 20 1e9 100e9
  let drives = 0*real(frequency) + drive
  let i1 = -i(vport1)
  let i2p = -i(vport2p)
  let i2n = -i(vport2n)
  let ibal = i(vbal)
  wrdata stab_rest.txt drives v(ant) i1 v(outp) i2p v(outn) i2n ibal
  destroy all
  setplot const
  let drive = drive + 1
end
.endc
.end
