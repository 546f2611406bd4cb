* arlet-duplex bench constants, also read by arlet/constants.py
.param r_antenna = 50
.param r_tx = 25
.param r_load = 100
.param load_capacitance = 20f
.param carrier = 28e9
.param reference_current = 100u
.param antenna_reflection = 0.13
.param ant_offset = 250e6
.param ip3_spacing = 200e6
.param band_low = 26e9
.param band_high = 30e9
.param band_points = 9
* the hybrid splits the PA's power between ANT and BAL
.param tx_to_bal = 3

* for the control sections
.csparam r_antenna = {r_antenna}
.csparam r_tx = {r_tx}
.csparam carrier = {carrier}
.csparam band_low = {band_low}
.csparam band_high = {band_high}
.csparam band_points = {band_points}
