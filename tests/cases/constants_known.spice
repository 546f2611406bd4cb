* bench constants with every value unlike the project's
.param r_antenna = 75
.param r_tx = 12.5
.param r_load = 0.2k
.param load_capacitance = 35f
.param carrier = 60e9
.param reference_current = 50u

.csparam r_antenna = {r_antenna}
.csparam carrier = {carrier}
