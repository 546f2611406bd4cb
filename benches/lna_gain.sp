arlet-duplex lna_gain: the LNA's voltage gain from RXP, RXN to CP, CN at 28 GHz
* The LNA with its lumped degeneration and tank and its carried port routes,
* driven from ideal sources at the route's far end. A servo holds the two
* emitters at 8 mA, as the bias cell's replica loop does, and its 1 F keeps the
* bases at AC ground. VCAS sits 1.25 V above the bases, about where the cascode
* rail puts it, fed through 1 kohm. The cell's own 1 pF holds it at AC ground.
.param selft=1
.include benches/constants.spice
.include spice/passives.spice
.include spice/arlet_rx.spice
Xdut RXP_PIN RXN_PIN EP_DUT EN_DUT CP_PIN CN_PIN VCAS VDD 0 lna
Xpassives RXP RXP_PIN RXN RXN_PIN EP EN CP_PIN CN_PIN CP CN VDD 0 lna_passives
Vvdd VDD 0 {vdd}
Vsense_p EP_DUT EP 0
Vsense_n EN_DUT EN 0

* emitter current servo and cascode rail
Bservo 0 BASE i = 1 * (8m - i(Vsense_p) - i(Vsense_n))
Cservo BASE 0 1
Bcascode CASCODE_RAIL 0 v = v(BASE) + 1.25
Rcascode CASCODE_RAIL VCAS 1k
.nodeset v(BASE) = 0.9

* drive, differential 1 V
Bbase_p BASE_P 0 v = v(BASE)
Bbase_n BASE_N 0 v = v(BASE)
Vin_p RXP BASE_P dc 0 ac 0.5
Vin_n RXN BASE_N dc 0 ac 0.5 180

* probe of the tank's load, off in the first run
Iload_p 0 CP dc 0 ac 0
Iload_n 0 CN dc 0 ac 0

* a copy of one tank, whose admittance is taken out of the load
Xtank_reference TANK_REFERENCE 0 inductor l={tank}
Itank_reference 0 TANK_REFERENCE dc 0 ac 0

.control
set num_threads=1
op
let emitter_ma = (i(Vsense_p) + i(Vsense_n)) * 1e3 / 2
echo "emitter_ma = $&emitter_ma"
ac lin 1 $&carrier $&carrier
let gain = (v(CP) - v(CN)) / (v(RXP) - v(RXN))
let gain_db = db(gain)
echo "gain_db = $&gain_db"
* differential input impedance at the route's far end
let zin = (v(RXP) - v(RXN)) / i(Vin_p)
let rin_ohm = real(-zin)
echo "rin_diff_ohm = $&rin_ohm"

* The tank sees the LNA's output and the collector route. Its own admittance is
* taken out of what 1 A into CP and out of CN finds, which leaves each side's load.
alter Vin_p acmag = 0
alter Vin_n acmag = 0
alter Iload_p acmag = 1
alter Iload_n acmag = 1
alter Iload_n acphase = 180
alter Itank_reference acmag = 1
ac lin 1 $&carrier $&carrier
let omega = 2 * pi * carrier
let y_tank = 1 / v(TANK_REFERENCE)
let y_side = 2 / (v(CP) - v(CN)) - y_tank
let load_r_ohm = 1 / real(y_side)
let load_c_ff = imag(y_side) / omega * 1e15
echo "tank_load_r_ohm = $&load_r_ohm"
echo "tank_load_c_ff = $&load_c_ff"
.endc
.end
