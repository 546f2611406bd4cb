* bench constants with every value unlike the project's
.param r_antenna = 75
.param r_tx = 12.5
.param r_load = 0.2k
.param load_capacitance = 35f
.param carrier = 60e9
.param reference_current = 50u

.csparam r_antenna = {r_antenna}
.csparam carrier = {carrier}
.param antenna_reflection = 0.2
.param ant_offset = 100meg
.param ip3_spacing = 50meg
.param band_low = 55g
.param band_high = 65g
.param band_points = 5
.param tx_to_bal = 6
