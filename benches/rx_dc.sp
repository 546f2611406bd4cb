arlet-duplex rx_dc: every HBT's Vce and current, biased and in power-down
* Written by benches/make_rx_dc.py from the cells in spice/.
* The sign-off row sets VDD to 2.625 V and runs -20 C and 85 C.
.param selft=1 code=135 pd_start=0 pd_end={vdd12} pd_delay=2n
.param ant_ac=0 ant_amplitude=0 ant_frequency=28e9 second_amplitude=0 second_frequency=28e9
.param tx_ac=0 tx_amplitude=0 tx_frequency=28e9
.include benches/sources.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
* charge tolerance as in rx_pd.sp, for the RF switches' internal charge
option method=gear chgtol=3e-14

* biased: PD is low at the operating point
op
let vce = vector(19)
let this = v(xdut.xrx.xlna.xp) - v(xdut.xrx.ep)
let vce[0] = this
let current = @q.xdut.xrx.xlna.xq1.qnpn13g2[ic] * 1e3
echo "vce_xlna_xq1_v = $&this"
echo "ic_xlna_xq1_ma = $&current"
let this = v(xdut.xrx.xlna.xn) - v(xdut.xrx.en)
let vce[1] = this
let current = @q.xdut.xrx.xlna.xq2.qnpn13g2[ic] * 1e3
echo "vce_xlna_xq2_v = $&this"
echo "ic_xlna_xq2_ma = $&current"
let this = v(xdut.xrx.cp) - v(xdut.xrx.xlna.xp)
let vce[2] = this
let current = @q.xdut.xrx.xlna.xq3.qnpn13g2[ic] * 1e3
echo "vce_xlna_xq3_v = $&this"
echo "ic_xlna_xq3_ma = $&current"
let this = v(xdut.xrx.cn) - v(xdut.xrx.xlna.xn)
let vce[3] = this
let current = @q.xdut.xrx.xlna.xq4.qnpn13g2[ic] * 1e3
echo "vce_xlna_xq4_v = $&this"
echo "ic_xlna_xq4_ma = $&current"
let this = v(vdd) - v(xdut.xrx.xbuffer.fp)
let vce[4] = this
let current = @q.xdut.xrx.xbuffer.xq5.qnpn13g2[ic] * 1e3
echo "vce_xbuffer_xq5_v = $&this"
echo "ic_xbuffer_xq5_ma = $&current"
let this = v(vdd) - v(xdut.xrx.xbuffer.fn)
let vce[5] = this
let current = @q.xdut.xrx.xbuffer.xq6.qnpn13g2[ic] * 1e3
echo "vce_xbuffer_xq6_v = $&this"
echo "ic_xbuffer_xq6_ma = $&current"
let this = v(xdut.xrx.xbuffer.fp) - v(xdut.xrx.xbuffer.sp)
let vce[6] = this
let current = @q.xdut.xrx.xbuffer.xq7.qnpn13g2[ic] * 1e3
echo "vce_xbuffer_xq7_v = $&this"
echo "ic_xbuffer_xq7_ma = $&current"
let this = v(xdut.xrx.xbuffer.fn) - v(xdut.xrx.xbuffer.sn)
let vce[7] = this
let current = @q.xdut.xrx.xbuffer.xq8.qnpn13g2[ic] * 1e3
echo "vce_xbuffer_xq8_v = $&this"
echo "ic_xbuffer_xq8_ma = $&current"
let this = v(xdut.xrx.xbias.reference) - v(xdut.xrx.xbias.reference_emitter)
let vce[8] = this
let current = @q.xdut.xrx.xbias.xqreference.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqreference_v = $&this"
echo "ic_xbias_xqreference_ma = $&current"
let this = v(xdut.xrx.xbias.replica_rail_drop) - v(xdut.xrx.xbias.replica_rail_emitter)
let vce[9] = this
let current = @q.xdut.xrx.xbias.xqreplica_rail.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqreplica_rail_v = $&this"
echo "ic_xbias_xqreplica_rail_ma = $&current"
let this = v(xdut.xrx.xbias.sink_rail_drop) - v(xdut.xrx.xbias.sink_rail_emitter)
let vce[10] = this
let current = @q.xdut.xrx.xbias.xqsink_rail.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqsink_rail_v = $&this"
echo "ic_xbias_xqsink_rail_ma = $&current"
let this = v(xdut.xrx.xbias.replica_top) - v(xdut.xrx.xbias.replica_collector)
let vce[11] = this
let current = @q.xdut.xrx.xbias.xqreplica_cascode.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqreplica_cascode_v = $&this"
echo "ic_xbias_xqreplica_cascode_ma = $&current"
let this = v(xdut.xrx.xbias.replica_collector) - v(xdut.xrx.xbias.replica_emitter)
let vce[12] = this
let current = @q.xdut.xrx.xbias.xqreplica.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqreplica_v = $&this"
echo "ic_xbias_xqreplica_ma = $&current"
let this = v(vdd) - v(xdut.xrx.xbias.helper_collector)
let vce[13] = this
let current = @q.xdut.xrx.xbias.xqhelper_diode.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqhelper_diode_v = $&this"
echo "ic_xbias_xqhelper_diode_ma = $&current"
let this = v(xdut.xrx.xbias.helper_collector) - v(xdut.ct)
let vce[14] = this
let current = @q.xdut.xrx.xbias.xqhelper.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqhelper_v = $&this"
echo "ic_xbias_xqhelper_ma = $&current"
let this = v(xdut.xrx.vcas) - v(xdut.xrx.xbias.cascode_middle)
let vce[15] = this
let current = @q.xdut.xrx.xbias.xqcascode_upper.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqcascode_upper_v = $&this"
echo "ic_xbias_xqcascode_upper_ma = $&current"
let this = v(xdut.xrx.xbias.cascode_middle) - v(xdut.xrx.xbias.cascode_low)
let vce[16] = this
let current = @q.xdut.xrx.xbias.xqcascode_lower.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqcascode_lower_v = $&this"
echo "ic_xbias_xqcascode_lower_ma = $&current"
let this = v(xdut.xrx.xbias.sink_reference_collector) - v(xdut.xrx.xbias.sink_reference_emitter)
let vce[17] = this
let current = @q.xdut.xrx.xbias.xqsink_reference.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqsink_reference_v = $&this"
echo "ic_xbias_xqsink_reference_ma = $&current"
let this = v(vdd) - v(xdut.xrx.vsink)
let vce[18] = this
let current = @q.xdut.xrx.xbias.xqsink_helper.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqsink_helper_v = $&this"
echo "ic_xbias_xqsink_helper_ma = $&current"
let worst = vecmax(vce)
echo "vce_max_v = $&worst"

* power-down: a transient, because a failed operating point would hide as one
tran 100p 100n
let worst = 0
let this = v(xdut.xrx.xlna.xp) - v(xdut.xrx.ep)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xlna.xn) - v(xdut.xrx.en)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.cp) - v(xdut.xrx.xlna.xp)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.cn) - v(xdut.xrx.xlna.xn)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(vdd) - v(xdut.xrx.xbuffer.fp)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(vdd) - v(xdut.xrx.xbuffer.fn)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xbuffer.fp) - v(xdut.xrx.xbuffer.sp)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xbuffer.fn) - v(xdut.xrx.xbuffer.sn)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xbias.reference) - v(xdut.xrx.xbias.reference_emitter)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xbias.replica_rail_drop) - v(xdut.xrx.xbias.replica_rail_emitter)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xbias.sink_rail_drop) - v(xdut.xrx.xbias.sink_rail_emitter)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xbias.replica_top) - v(xdut.xrx.xbias.replica_collector)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xbias.replica_collector) - v(xdut.xrx.xbias.replica_emitter)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(vdd) - v(xdut.xrx.xbias.helper_collector)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xbias.helper_collector) - v(xdut.ct)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.vcas) - v(xdut.xrx.xbias.cascode_middle)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xbias.cascode_middle) - v(xdut.xrx.xbias.cascode_low)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(xdut.xrx.xbias.sink_reference_collector) - v(xdut.xrx.xbias.sink_reference_emitter)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
let this = v(vdd) - v(xdut.xrx.vsink)
meas tran this_end find this at=99n
if this_end > worst
  let worst = this_end
end
echo "vce_pd_max_v = $&worst"
.endc
.end
