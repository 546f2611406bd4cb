arlet-duplex rx_stab: differential two-port ANT to OUT and the common-mode output, 1 to 100 GHz, at one code
.param selft=1 pd_start=0 pd_end=0 pd_delay=1n
.include spice/passives.spice
.include spice/arlet_rx.spice
.include benches/controls.spice
.include benches/ports.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
set wr_singlescale
set wr_vecnames
set appendwrite
* Direct Newton iteration never converges on the bias cell from a cold start,
* so every operating point goes straight to gmin stepping.
option noopiter

* forward and reverse drives
let drive = 0
while drive < 2
  let a1 = drive eq 0
  let a2 = 0.5 * (drive eq 1)
  alter vport1 acmag = $&a1
  alter vport2p acmag = $&a2
  alter vport2n acmag = $&a2
  ac dec 20 1e9 100e9
  let drives = 0*real(frequency) + drive
  let i1 = -i(vport1)
  let i2p = -i(vport2p)
  let i2n = -i(vport2n)
  wrdata rx_stab.txt drives v(ant) i1 v(outp) i2p v(outn) i2n
  destroy all
  setplot const
  let drive = drive + 1
end

* Both outputs driven together. The hybrid model has no interwinding
* capacitance, so the common mode never reaches the balance network and one
* code serves.
alter vport1 acmag = 0
alter vport2p acmag = 1
alter vport2n acmag = 1
alter vport2n acphase = 0
ac dec 20 1e9 100e9
let i2p = -i(vport2p)
let i2n = -i(vport2n)
wrdata rx_stab_common.txt v(outp) i2p v(outn) i2n
.endc
.end
