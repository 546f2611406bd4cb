* arlet-duplex receiver model around veriloga/arlet_rx.va
* The model cards hybrid_model, balance_model and amplifier_model come from the
* model bench's fit at each corner. The series MIMs stay the kit's, as drawn.
.subckt arlet_rx_model TX ANT OUTP OUTN code=0
XC_ant ANT HA cap_cmim w=8.5u l=8.5u $ as in the receiver
XC_bal BAL HB cap_cmim w=8.5u l=8.5u $ as in the receiver
Nhybrid HA HB TX RXP RXN CT hybrid_model
* the centre tap is the bias cell's decoupled node, an AC ground
Vcentre_tap CT 0 0
Nbalance BAL balance_model code={code}
Namplifier RXP RXN OUTP OUTN amplifier_model
.ends arlet_rx_model
