* arlet-duplex S-parameter ports: ANT, and OUTP with OUTN as one differential port

* power amplifier off
Rtx tx 0 {r_tx}

* port 1, ANT
Vport1 port1 0 dc 0 ac 0
Rport1 port1 ant {r_antenna}

* port 2, OUTP and OUTN, half of r_load each, so r_load differential and a
* quarter of it in common mode
Vport2p port2p 0 dc 0 ac 0
Vport2n port2n 0 dc 0 ac 0 180
Rport2p port2p outp {r_load/2}
Rport2n port2n outn {r_load/2}
Cpad_p outp 0 {load_capacitance}
Cpad_n outn 0 {load_capacitance}
