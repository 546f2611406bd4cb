* arlet-duplex balance code bits, from the parameter code
.param code_b0 = {floor(code/1) - 2*floor(code/2)}
.param code_b1 = {floor(code/2) - 2*floor(code/4)}
.param code_b2 = {floor(code/4) - 2*floor(code/8)}
.param code_b3 = {floor(code/8) - 2*floor(code/16)}
.param code_b4 = {floor(code/16) - 2*floor(code/32)}
.param code_b5 = {floor(code/32) - 2*floor(code/64)}
.param code_b6 = {floor(code/64) - 2*floor(code/128)}
.param code_b7 = {floor(code/128) - 2*floor(code/256)}
.csparam code = {code}
