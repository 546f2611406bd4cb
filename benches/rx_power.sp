arlet-duplex rx_power: active power with power-down low
.param selft=1 code=135 pd_start=0 pd_end=0 pd_delay=1n
.param ant_ac=0 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
* charge tolerance as in rx_pd.sp, for the RF switches' internal charge
option method=gear chgtol=3e-14
tran 20p 20n
let power_vdd = -v(vdd)*i(vdd)
let power_vdd12 = -v(vdd12)*i(vdd12)
meas tran p_vdd avg power_vdd from=10n to=20n
meas tran p_vdd12 avg power_vdd12 from=10n to=20n
* the reference generator is fed from VDD, so I(Vdd) counts the reference current
let power = (p_vdd + p_vdd12) * 1e3
echo "power_mw = $&power"
.endc
.end
