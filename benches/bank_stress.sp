arlet-duplex bank_stress: terminal-pair voltages of every bank device with BAL driven from 50 ohm
* The TX rating is +10 dBm. BAL then has +7 dBm available, because the hybrid
* splits the PA's power between ANT and BAL: 1.416 V peak EMF behind 50 ohm.
* A sweep from +5 to +13 dBm at BAL finds the highest power within the kit's
* 1.6 V on every terminal pair.
.include benches/constants.spice
.include spice/passives.spice
.include spice/arlet_rx.spice
Xdut bal b0 b1 b2 b3 b4 b5 b6 b7 vdd12 0 balance_network

Vdd12 vdd12 0 {vdd}

* 50 ohm drive at BAL
Vbal source 0 dc 0 ac 1 sin(0 0 {carrier})
Rbal source bal {r_antenna}

* code bits through 1 kohm, set by the control section
Vb0 b0_source 0 0
Vb1 b1_source 0 0
Vb2 b2_source 0 0
Vb3 b3_source 0 0
Vb4 b4_source 0 0
Vb5 b5_source 0 0
Vb6 b6_source 0 0
Vb7 b7_source 0 0
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k
Rb4 b4_source b4 1k
Rb5 b5_source b5 1k
Rb6 b6_source b6 1k
Rb7 b7_source b7 1k

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option method=gear interp
op
let level = v(vdd12)
set high = $&level
destroy all

* 50 ohm code: least reflection at BAL against 50 ohm, over all 256 codes
setplot const
let best_code = 0
let best_gamma = 2
let code = 0
while code < 256
  let weight = 1
  let bit = 0
  while bit < 8
    let level = $high * (floor(code/weight) - 2*floor(code/(2*weight)))
    alter vb$&bit dc = $&level
    let weight = weight * 2
    let bit = bit + 1
  end
  ac lin 1 $&carrier $&carrier
  let codes = 0*real(frequency) + code
  let current = (1 - v(bal))/r_antenna
  wrdata bank_stress_codes.txt codes v(bal) current
  let gamma = abs((v(bal) - r_antenna*current)/(v(bal) + r_antenna*current))
  set ac_plot = $curplot
  setplot const
  let gamma_now = {$ac_plot}.gamma
  if gamma_now < best_gamma
    let best_gamma = gamma_now
    let best_code = code
  end
  destroy all
  let code = code + 1
end

* Transients at the 50 ohm code and with every bit off. The last 0.3
* nanoseconds of each are kept, once the drive's start has died away, on a
* 0.5 ps grid.
set stress_codes = ( $&best_code 0 )
foreach stress_code $stress_codes
  let weight = 1
  let bit = 0
  while bit < 8
    let level = $high * (floor($stress_code/weight) - 2*floor($stress_code/(2*weight)))
    alter vb$&bit dc = $&level
    let weight = weight * 2
    let bit = bit + 1
  end
  foreach drive_dbm 5 7 9 11 13
    let amplitude = sqrt(8*r_antenna*1e-3*10^($drive_dbm/10))
    alter @vbal[sin] = [ 0 $&amplitude $&carrier ]
    tran 0.5p 1.2n 0.9n
    let codes = 0*time + $stress_code
    let drives = 0*time + $drive_dbm
    wrdata bank_stress_tran.txt codes drives v(bal) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vdd12)
+ v(xdut.xcore.drain0) v(xdut.xcore.gate0) v(xdut.xcore.source0) v(xdut.xcore.complement0) v(xdut.xcore.drive0) v(xdut.xcore.bias0)
+ v(xdut.xcore.drain1) v(xdut.xcore.gate1) v(xdut.xcore.source1) v(xdut.xcore.complement1) v(xdut.xcore.drive1) v(xdut.xcore.bias1)
+ v(xdut.xcore.drain2) v(xdut.xcore.gate2) v(xdut.xcore.source2) v(xdut.xcore.complement2) v(xdut.xcore.drive2) v(xdut.xcore.bias2)
+ v(xdut.xcore.drain3) v(xdut.xcore.gate3) v(xdut.xcore.source3) v(xdut.xcore.complement3) v(xdut.xcore.drive3) v(xdut.xcore.bias3)
+ v(xdut.xcore.drain4) v(xdut.xcore.gate4) v(xdut.xcore.source4) v(xdut.xcore.complement4) v(xdut.xcore.drive4) v(xdut.xcore.bias4)
+ v(xdut.xcore.drain5) v(xdut.xcore.gate5) v(xdut.xcore.source5) v(xdut.xcore.complement5) v(xdut.xcore.drive5) v(xdut.xcore.bias5)
+ v(xdut.xcore.drain6) v(xdut.xcore.gate6) v(xdut.xcore.source6) v(xdut.xcore.complement6) v(xdut.xcore.drive6) v(xdut.xcore.bias6)
+ v(xdut.xcore.drain7) v(xdut.xcore.gate7) v(xdut.xcore.source7) v(xdut.xcore.complement7) v(xdut.xcore.drive7) v(xdut.xcore.bias7)
+ v(xdut.xcore.off_level)
    destroy all
  end
end
.endc
.end
