arlet-duplex rx_stab: differential two-port ANT to OUT and the common-mode output, 1 to 100 GHz, all 256 codes
.param selft=1 code=0 pd_start=0 pd_end=0 pd_delay=1n
.include spice/passives.spice
.include spice/arlet_rx.spice
.include benches/controls.spice

Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

* power amplifier off
Rtx tx 0 {r_tx}

* port 1, ANT
Vport1 port1 0 dc 0 ac 1
Rport1 port1 ant {r_antenna}

* port 2, OUTP and OUTN, half of r_load each, so r_load differential and a
* quarter of it in common mode
Vport2p port2p 0 dc 0 ac 0
Vport2n port2n 0 dc 0 ac 0 180
Rport2p port2p outp {r_load/2}
Rport2n port2n outn {r_load/2}
Cpad_p outp 0 20f
Cpad_n outn 0 20f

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

  * forward and reverse drives
  let drive = 0
  while drive < 2
    let a1 = drive eq 0
    let a2 = 0.5 * (drive eq 1)
    alter vport1 acmag = $&a1
    alter vport2p acmag = $&a2
    alter vport2n acmag = $&a2
    ac dec 20 1e9 100e9
    let codes = 0*real(frequency) + code
    let drives = 0*real(frequency) + drive
    let i1 = -i(vport1)
    let i2p = -i(vport2p)
    let i2n = -i(vport2n)
    wrdata rx_stab.txt codes drives v(ant) i1 v(outp) i2p v(outn) i2n
    destroy all
    setplot const
    let drive = drive + 1
  end

  let code = code + 1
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
