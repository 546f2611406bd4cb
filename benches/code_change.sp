balance_core code change: the C1 MSB turns off and the C2 MSB turns on at 10 ns
* An off bit's drain and source charge through rhigh from the off_level rail,
* whose 260 kohm source recovers slowly after it has filled the bottom MIMs.
* Both banks see the antenna termination at their pins.
.include benches/constants.spice
Xcore bal term b0 b1 b2 b3 b4 b5 b6 b7 vdd12 0 balance_core
Vdd12 vdd12 0 {vdd}
Rbal bal 0 {r_antenna}
Rterm term 0 {r_antenna}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 pulse({vdd} 0 10n 100p 100p 1 2)
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 0
Vb7 b7 0 pulse(0 {vdd} 10n 100p 100p 1 2)
.control
* charge tolerance as in rx_pd.sp
option method=gear chgtol=3e-14
tran 1n 6u
let off_final = v(xcore.off_level)[length(time)-1]
* within 1 % of the final bias, the last crossing
meas tran t_off when v(xcore.drain3)=off_final*0.99 cross=last
meas tran t_on when v(xcore.drain7)=off_final*0.01 cross=last
meas tran rail_min min v(xcore.off_level) from=10n to=6u
let t_off_us = (t_off - 10n) * 1e6
let t_on_us = (t_on - 10n) * 1e6
echo "off_level_v = $&off_final"
echo "settle_off_us = $&t_off_us"
echo "settle_on_us = $&t_on_us"
echo "off_level_min_v = $&rail_min"
.endc
.end
