* bench constants with one value garbled
.param r_antenna = 50
.param r_tx = 2x5
.param r_load = 100
.param carrier = 28e9
.param reference_current = 100u
