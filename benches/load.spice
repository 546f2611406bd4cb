* arlet-duplex mixer input; its noise belongs to the mixer's noise figure
Rload outp outn {r_load} noisy=0
Cload_p outp 0 {load_capacitance}
Cload_n outn 0 {load_capacitance}
