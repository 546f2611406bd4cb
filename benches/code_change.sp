arlet-duplex code_change: one MSB toggled and back under a TX drive at BAL
* toggle_bit (3 for the C1 MSB, 7 for the C2 MSB), tx_dbm, on_window and
* off_window come from signoff sim --at and have no defaults here, so a run
* without them fails. The bench finds the 50 ohm code, toggles the bit at 2 ns,
* and toggles it back after the window of that change, on_window where the
* bit turned on and off_window where it turned off, then runs the other.
* An off bit's drain and source charge through rhigh from the off_level rail,
* whose 260 kohm source recovers slowly after it has filled the bottom MIMs.
.include benches/constants.spice
* BAL has tx_to_bal less available than the TX port
.param bal_dbm = {tx_dbm - tx_to_bal}
.param amplitude = {sqrt(8*r_antenna*1e-3*10^(bal_dbm/10))}
.param toggle_time = 2n
.csparam toggle_bit = {toggle_bit}
.csparam run_tx_dbm = {tx_dbm}
.csparam amplitude = {amplitude}
.csparam toggle_time = {toggle_time}
.csparam on_window = {on_window}
.csparam off_window = {off_window}
.include spice/passives.spice
.include spice/arlet_rx.spice
Xdut bal b0 b1 b2 b3 b4 b5 b6 b7 vdd12 0 balance_network

Vdd12 vdd12 0 {vdd}

* 50 ohm drive at BAL, off for the code search
Vbal source 0 dc 0 ac 1 sin(0 0 {carrier})
Rbal source bal {r_antenna}

* code bits through 1 kohm, set by the control section; each MSB has a step
* source in series, which the control section arms for the toggled bit
Vb0 b0_source 0 0
Vb1 b1_source 0 0
Vb2 b2_source 0 0
Vb3 b3_base 0 0
Vstep3 b3_source b3_base pulse(0 0 {toggle_time} 100p 100p 1 2)
Vb4 b4_source 0 0
Vb5 b5_source 0 0
Vb6 b6_source 0 0
Vb7 b7_base 0 0
Vstep7 b7_source b7_base pulse(0 0 {toggle_time} 100p 100p 1 2)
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
  wrdata code_change_codes.txt codes v(bal) current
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

* the 50 ohm code, and the toggled bit's step away from its level and back
setplot const
let weight = 1
let bit = 0
while bit < 8
  let level = $high * (floor(best_code/weight) - 2*floor(best_code/(2*weight)))
  alter vb$&bit dc = $&level
  if bit eq toggle_bit
    let step = $high - 2*level
  end
  let weight = weight * 2
  let bit = bit + 1
end
if step gt 0
  let first_window = on_window
  let second_window = off_window
else
  let first_window = off_window
  let second_window = on_window
end
let width = first_window - 100e-12
if toggle_bit eq 3
  alter @vstep3[pulse] = [ 0 $&step $&toggle_time 100e-12 100e-12 $&width 1 ]
else
  alter @vstep7[pulse] = [ 0 $&step $&toggle_time 100e-12 100e-12 $&width 1 ]
end
alter @vbal[sin] = [ 0 $&amplitude $&carrier ]
echo "code = $&best_code"
echo "toggle_bit = $&toggle_bit"
echo "tx_dbm = $&run_tx_dbm"
let back_time = toggle_time + first_window
echo "step_v = $&step"
echo "toggle_s = $&toggle_time"
echo "back_s = $&back_time"

* Trapezoidal steps of at most a twentieth of the carrier period: Gear
* integration lets the off_level rail drift on long driven runs.
option method=trap
let period = 1/carrier
let max_step = period/20
let stop = toggle_time + first_window + second_window
save v(bal) v(source) v(vdd12) v(xdut.xcore.xcore.off_level)
foreach bit 0 1 2 3 4 5 6 7
  save v(b$bit) v(xdut.xcore.xcore.drain$bit) v(xdut.xcore.xcore.gate$bit) v(xdut.xcore.xcore.source$bit)
  save v(xdut.xcore.xcore.complement$bit) v(xdut.xcore.xcore.drive$bit) v(xdut.xcore.xcore.bias$bit)
end
tran $&max_step $&stop 0 $&max_step

* Largest |V| between every two of a bit's nets and the shared ones, before
* the toggle (after the drive's first nanosecond), during the first change
* and during the second. The nets are numbered as arlet/code_change.py reads them.
let window0 = (time ge 1e-9) * (time lt toggle_time)
let window1 = (time ge toggle_time) * (time lt back_time)
let window2 = time ge back_time
foreach bit 0 1 2 3 4 5 6 7
  let net0 = v(xdut.xcore.xcore.drain$bit)
  let net1 = v(xdut.xcore.xcore.gate$bit)
  let net2 = v(xdut.xcore.xcore.source$bit)
  let net3 = v(xdut.xcore.xcore.complement$bit)
  let net4 = v(xdut.xcore.xcore.drive$bit)
  let net5 = v(xdut.xcore.xcore.bias$bit)
  let net6 = v(b$bit)
  let net7 = v(xdut.xcore.xcore.off_level)
  let net8 = v(vdd12)
  let net9 = 0*time
  let first = 0
  while first < 10
    let second = first + 1
    while second < 10
      let across = abs(net$&first - net$&second)
      let peak0 = vecmax(across*window0)
      let peak1 = vecmax(across*window1)
      let peak2 = vecmax(across*window2)
      echo "pair_peak $bit $&first $&second $&peak0 $&peak1 $&peak2"
      let second = second + 1
    end
    let first = first + 1
  end
end

* the toggled bit's drain, source and the rail on a grid of max_step, for the
* code-change time from their cycle means
set toggled = $&toggle_bit
linearize v(xdut.xcore.xcore.drain$toggled) v(xdut.xcore.xcore.source$toggled) v(xdut.xcore.xcore.off_level)
let drain = v(xdut.xcore.xcore.drain$toggled)
let source = v(xdut.xcore.xcore.source$toggled)
let off_level = v(xdut.xcore.xcore.off_level)
wrdata code_change_bias.txt drain source off_level
.endc
.end
