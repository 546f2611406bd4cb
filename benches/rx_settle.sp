arlet-duplex rx_settle: output envelope of a 28 GHz antenna tone after power-down is released
* at the searched code, which arlet/receiver.py sets
.param selft=1 pd_start={vdd12} pd_end=0 pd_delay=5n
.param ant_ac=0 ant_amplitude={sqrt(8 * r_antenna * 1e-3 * pow(10, -40 / 10))} ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
set wr_singlescale
set wr_vecnames
option method=gear
* The power-down operating point is hard for the solver: the followers' emitters
* and the outputs sit where junction leakage puts them. Where direct iteration,
* gmin stepping and source stepping all fail, the operating point comes from a
* transient of 200 ns with the supplies ramped over the first 100 ns.
optran 1 1 1 100p 200n 100n
save v(outp) v(outn) v(pd) v(ant_source)
* the cascodes' collectors at their pins, their emitters and CT
save v(xdut.xrx.xamplifier.cp_pin) v(xdut.xrx.xamplifier.cn_pin) v(xdut.xrx.xamplifier.xlna.xp) v(xdut.xrx.xamplifier.xlna.xn) v(xdut.ct)

* power-down released at 5 ns
tran 1.8p 150n 0 1.8p
wrdata rx_settle_release.txt v(outp) v(outn) v(pd)
wrdata rx_settle_cascode.txt v(xdut.xrx.xamplifier.cp_pin) v(xdut.xrx.xamplifier.cn_pin) v(xdut.xrx.xamplifier.xlna.xp) v(xdut.xrx.xamplifier.xlna.xn) v(xdut.ct)
destroy all

* reference: the settled receiver, started from its PD-low operating point
* Starting from the release run's last solution fails, and so does direct
* iteration from a cold start at ss, so the circuit is reset and this
* operating point goes straight to gmin stepping.
reset
alter @vpd[pulse] = [ 0 0 5n 100p 100p 1 2 ]
option noopiter
tran 1.8p 15n 0 1.8p
wrdata rx_settle_reference.txt v(outp) v(outn) v(ant_source)
.endc
.end
