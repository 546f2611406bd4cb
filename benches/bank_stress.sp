arlet-duplex bank_stress: terminal-pair voltages of every bank device with BAL driven from 50 ohm
* The TX rating is +10 dBm. BAL then has +7 dBm available, because the hybrid
* splits the PA's power between ANT and BAL: 1.416 V peak EMF behind 50 ohm.
* A sweep from +7 to +11 dBm at BAL finds the highest power within the kit's
* 1.6 V on every terminal pair, which lay at +9.3 to +10.1 dBm at BAL. Each
* level costs about 40 CPU seconds, so the sweep stops there.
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
* balance_core inside grounded_core, named at run time so that the path keeps every level
set core = "xdut.xcore.xcore"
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
  foreach drive_dbm 7 9 11
    let amplitude = sqrt(8*r_antenna*1e-3*10^($drive_dbm/10))
    alter @vbal[sin] = [ 0 $&amplitude $&carrier ]
    tran 0.5p 1.2n 0.9n
    let codes = 0*time + $stress_code
    let drives = 0*time + $drive_dbm
    wrdata bank_stress_tran.txt codes drives v(bal) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vdd12)
+ v({$core}.drain0) v({$core}.gate0) v({$core}.source0) v({$core}.complement0) v({$core}.drive0) v({$core}.bias0)
+ v({$core}.drain1) v({$core}.gate1) v({$core}.source1) v({$core}.complement1) v({$core}.drive1) v({$core}.bias1)
+ v({$core}.drain2) v({$core}.gate2) v({$core}.source2) v({$core}.complement2) v({$core}.drive2) v({$core}.bias2)
+ v({$core}.drain3) v({$core}.gate3) v({$core}.source3) v({$core}.complement3) v({$core}.drive3) v({$core}.bias3)
+ v({$core}.drain4) v({$core}.gate4) v({$core}.source4) v({$core}.complement4) v({$core}.drive4) v({$core}.bias4)
+ v({$core}.drain5) v({$core}.gate5) v({$core}.source5) v({$core}.complement5) v({$core}.drive5) v({$core}.bias5)
+ v({$core}.drain6) v({$core}.gate6) v({$core}.source6) v({$core}.complement6) v({$core}.drive6) v({$core}.bias6)
+ v({$core}.drain7) v({$core}.gate7) v({$core}.source7) v({$core}.complement7) v({$core}.drive7) v({$core}.bias7)
+ v({$core}.off_level)
    destroy all
  end
end
.endc
.end
