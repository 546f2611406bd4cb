* arlet-duplex bench constants, also read by arlet/constants.py
.param r_antenna = 50
.param r_tx = 25
.param r_load = 100
.param load_capacitance = 20f
.param carrier = 28e9
.param reference_current = 100u

* for the control sections
.csparam r_antenna = {r_antenna}
.csparam r_tx = {r_tx}
.csparam carrier = {carrier}
