arlet-duplex search_core: balance_network's admittance at BAL, alone, for every code
* The network meets the rest of the receiver only at BAL, through its top MIMs,
* and its operating point does not depend on the rest, so this run and one run
* of the rest give every code's response (arlet/compose.py).
.param code=0 pd_start=0 pd_end=0 pd_delay=1n
.include spice/passives.spice
.include spice/arlet_rx.spice
.include benches/controls.spice
Xbalance bal b0 b1 b2 b3 b4 b5 b6 b7 vdd12 0 balance_network
Vbal bal 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set appendwrite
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
  ac lin 1 $&carrier $&carrier
  let codes = 0*real(frequency) + code
  let admittance = -i(vbal)
  wrdata search_core.txt codes admittance
  destroy all
  setplot const
  let code = code + 1
end
.endc
.end
