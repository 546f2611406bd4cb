* bench constants without the load
.param r_antenna = 50
.param r_tx = 25
.param carrier = 28e9
.param reference_current = 100u
