balance_core bank admittance at 28 GHz with each bank's ground return
* The core is grounded_core, balance_core with each bank's return carried in
* series with that bank alone. The C1 bank is measured as the current into BAL
* while TERM sees only its own termination, and TERM as the voltage on TERM for
* 1 A into it, the whole admittance with the termination as it is connected.
* Iterm also sets 0.2 mA DC on TERM, which gives rterm_ohm. Every figure is
* taken twice, with the returns at the top level's estimates and with all three
* (C1, C2 and the termination's) at zero, whose figures and tables carry the
* prefix bare_.
.include benches/constants.spice
.include spice/passives.spice
.include spice/arlet_rx.spice
xcore BAL TERM b0 b1 b2 b3 b4 b5 b6 b7 vdd12 0 grounded_core
Vvdd12 vdd12 0 {vdd}
Vbal BAL 0 dc 0 ac 1
Iterm 0 TERM dc 0.2m ac 0

* Code bits, C1 bank on b0 to b3 and C2 bank on b4 to b7, high level VDD12
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcode7 code7 0 0
Rcode0 code0 b0 1k
Rcode1 code1 b1 1k
Rcode2 code2 b2 1k
Rcode3 code3 b3 1k
Rcode4 code4 b4 1k
Rcode5 code5 b5 1k
Rcode6 code6 b6 1k
Rcode7 code7 b7 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let omega = 2*pi*carrier
* grounded_core's balance_core, named at run time so that the path keeps both levels
set core = "xcore.xcore"

* Pass 1 with the returns as carried, pass 2 with all three at zero
foreach pass 1 2
if $pass = 2
  alterparam c1_return = 0
  alterparam c2_return = 0
  alterparam term_return = 0
  reset
  set prefix = "bare_"
else
  set prefix = ""
end
set bits_file = "core_bank_{$prefix}bits.txt"
set codes_file = "core_bank_{$prefix}codes.txt"

op
let rterm_ohm = v(TERM)/0.2m
let idd12_ua = -i(vvdd12)*1e6
echo "{$prefix}rterm_ohm = $&rterm_ohm"
echo "{$prefix}idd12_ua = $&idd12_ua"
set rterm = "$&rterm_ohm"
let high = v(vdd12)
set high = "$&high"

* All bits off. Each plot keeps the top-node voltages, per volt on the bank node,
* for the bit figures below. core_bank_bits.txt takes each bank's all-off
* admittance (bit -1) and each bit's on and off admittance.
ac lin 1 $&carrier $&carrier
set offplot1 = $curplot
let ybank = -i(vbal)
let utop0 = v({$core}.drain0)
let utop1 = v({$core}.drain1)
let utop2 = v({$core}.drain2)
let utop3 = v({$core}.drain3)
let c1_off_ff = imag(ybank)/omega*1e15
let c1_off_q = imag(ybank)/real(ybank)
echo "{$prefix}c1_off_ff = $&c1_off_ff"
echo "{$prefix}c1_off_q = $&c1_off_q"
let banks = 0*real(ybank) + 1
let bits = 0*real(ybank) - 1
let yon = ybank
let yoff = ybank
wrdata $bits_file banks bits yon yoff
alter vbal acmag = 0
alter iterm acmag = 1
ac lin 1 $&carrier $&carrier
set offplot2 = $curplot
let ybank = 1/v(TERM)
let utop0 = v({$core}.drain4)/v(TERM)
let utop1 = v({$core}.drain5)/v(TERM)
let utop2 = v({$core}.drain6)/v(TERM)
let utop3 = v({$core}.drain7)/v(TERM)
let term_off_ff = imag(ybank)/omega*1e15
let term_off_ohm = 1/real(ybank)
echo "{$prefix}term_off_ff = $&term_off_ff"
echo "{$prefix}term_off_ohm = $&term_off_ohm"
* The table keeps what TERM adds to the termination's DC resistance, so that a
* model with a plain rterm to ground meets the whole admittance at all-off.
let banks = 0*real(ybank) + 2
let bits = 0*real(ybank) - 1
let yon = ybank - 1/$rterm
let yoff = yon
wrdata $bits_file banks bits yon yoff
alter vbal acmag = 1
alter iterm acmag = 0
set ratios1 = ( )
set ratios2 = ( )
set qs = ( )

* One bit at a time in both banks. The current into the top MIM of a bit is
* (1 - u) times the MIM admittance, where u is the voltage under the MIM per volt
* on the bank node. The bank step divided by the change of u gives that admittance,
* and so each bit's on and off admittance follows, exactly while the bits do not
* share a return. The node under the top MIM is the switch drain.
foreach bit 0 1 2 3
  let upper = $bit + 4
  set upper = "$&upper"
  set top1 = drain$bit
  set top2 = drain$upper
  alter vcode$bit dc = $high
  alter vcode$upper dc = $high
  op

  ac lin 1 $&carrier $&carrier
  let ybank = -i(vbal)
  let unow = v({$core}.$top1)
  let ytop = (ybank - {$offplot1}.ybank)/({$offplot1}.utop{$bit} - unow)
  let yon = ytop*(1 - unow)
  let yoff = ytop*(1 - {$offplot1}.utop{$bit})
  let con = imag(yon)/omega*1e15
  let coff = imag(yoff)/omega*1e15
  let ratio = con/coff
  let qon = imag(yon)/real(yon)
  echo "{$prefix}c1_b{$bit}_on_ff = $&con"
  echo "{$prefix}c1_b{$bit}_off_ff = $&coff"
  echo "{$prefix}c1_b{$bit}_ratio = $&ratio"
  echo "{$prefix}c1_b{$bit}_q_on = $&qon"
  let banks = 0*real(yon) + 1
  let bits = 0*real(yon) + $bit
  wrdata $bits_file banks bits yon yoff
  set ratios1 = ( $ratios1 $&ratio )
  set qs = ( $qs $&qon )

  alter vbal acmag = 0
  alter iterm acmag = 1
  ac lin 1 $&carrier $&carrier
  let ybank = 1/v(TERM)
  let unow = v({$core}.$top2)/v(TERM)
  let ytop = (ybank - {$offplot2}.ybank)/({$offplot2}.utop{$bit} - unow)
  let yon = ytop*(1 - unow)
  let yoff = ytop*(1 - {$offplot2}.utop{$bit})
  let con = imag(yon)/omega*1e15
  let coff = imag(yoff)/omega*1e15
  let ratio = con/coff
  let qon = imag(yon)/real(yon)
  echo "{$prefix}c2_b{$bit}_on_ff = $&con"
  echo "{$prefix}c2_b{$bit}_off_ff = $&coff"
  echo "{$prefix}c2_b{$bit}_ratio = $&ratio"
  echo "{$prefix}c2_b{$bit}_q_on = $&qon"
  let banks = 0*real(yon) + 2
  let bits = 0*real(yon) + $bit
  wrdata $bits_file banks bits yon yoff
  set ratios2 = ( $ratios2 $&ratio )
  set qs = ( $qs $&qon )

  alter vbal acmag = 1
  alter iterm acmag = 0
  alter vcode$bit dc = 0
  alter vcode$upper dc = 0
end

* Every code of both banks at once, for the steps. A shared return makes a
* code more than the sum of its bits, so the steps come from these.
setplot const
let code = 0
while code < 16
  let weight = 1
  let bit = 0
  while bit < 4
    let level = $high * (floor(code/weight) - 2*floor(code/(2*weight)))
    let upper = bit + 4
    alter vcode$&bit dc = $&level
    alter vcode$&upper dc = $&level
    let weight = weight * 2
    let bit = bit + 1
  end
  op
  ac lin 1 $&carrier $&carrier
  let ybank = -i(vbal)
  let banks = 0*real(ybank) + 1
  let codes = 0*real(ybank) + const.code
  wrdata $codes_file banks codes ybank
  alter vbal acmag = 0
  alter iterm acmag = 1
  ac lin 1 $&carrier $&carrier
  let ybank = 1/v(TERM)
  let banks = 0*real(ybank) + 2
  let codes = 0*real(ybank) + const.code
  wrdata $codes_file banks codes ybank
  alter vbal acmag = 1
  alter iterm acmag = 0
  setplot const
  let code = code + 1
end

* All bits on, from the last code
ac lin 1 $&carrier $&carrier
let ybank = -i(vbal)
let c1_on_ff = imag(ybank)/omega*1e15
let c1_on_q = imag(ybank)/real(ybank)
echo "{$prefix}c1_on_ff = $&c1_on_ff"
echo "{$prefix}c1_on_q = $&c1_on_q"
alter vbal acmag = 0
alter iterm acmag = 1
ac lin 1 $&carrier $&carrier
let ybank = 1/v(TERM)
let term_on_ff = imag(ybank)/omega*1e15
let term_on_ohm = 1/real(ybank)
echo "{$prefix}term_on_ff = $&term_on_ff"
echo "{$prefix}term_on_ohm = $&term_on_ohm"
alter vbal acmag = 1
alter iterm acmag = 0
foreach bit 0 1 2 3 4 5 6 7
  alter vcode$bit dc = 0
end

* Worst cases over the bits, only when every bit gave a figure
if $#ratios1 = 4 & $#ratios2 = 4 & $#qs = 8
  compose ratios1 values $ratios1
  compose ratios2 values $ratios2
  compose qs values $qs
  let c1_ratio_min = vecmin(ratios1)
  let c2_ratio_min = vecmin(ratios2)
  let q_on_min = vecmin(qs)
  let q_on_max = vecmax(qs)
  echo "{$prefix}c1_ratio_min = $&c1_ratio_min"
  echo "{$prefix}c2_ratio_min = $&c2_ratio_min"
  echo "{$prefix}q_on_min = $&q_on_min"
  echo "{$prefix}q_on_max = $&q_on_max"
else
  echo "error: a bit measurement failed, so the worst-case figures are left out"
end
end
.endc
.end
