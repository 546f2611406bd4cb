arlet-duplex rx_dc: every HBT's Vce and current and the output common mode when biased, and the HBTs' terminals in power-down
* Written by benches/make_rx_dc.py from the cells in spice/.
* The sign-off row sets VDD to 2.625 V and runs -20 C and 85 C.
.param selft=1 code=135 pd_start=0 pd_end={vdd12} pd_delay=2n
.param ant_ac=0 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
* charge tolerance as in rx_pd.sp, for the RF switches' internal charge
option method=gear chgtol=3e-14

* biased: PD is low at the operating point
op
let vce = vector(19)
let this = v(xdut.xrx.xamplifier.xlna.xp) - v(xdut.xrx.xamplifier.ep)
let vce[0] = this
let current = @q.xdut.xrx.xamplifier.xlna.xq1.qnpn13g2[ic] * 1e3
echo "vce_xlna_xq1_v = $&this"
echo "ic_xlna_xq1_ma = $&current"
let this = v(xdut.xrx.xamplifier.xlna.xn) - v(xdut.xrx.xamplifier.en)
let vce[1] = this
let current = @q.xdut.xrx.xamplifier.xlna.xq2.qnpn13g2[ic] * 1e3
echo "vce_xlna_xq2_v = $&this"
echo "ic_xlna_xq2_ma = $&current"
let this = v(xdut.xrx.xamplifier.cp_pin) - v(xdut.xrx.xamplifier.xlna.xp)
let vce[2] = this
let current = @q.xdut.xrx.xamplifier.xlna.xq3.qnpn13g2[ic] * 1e3
echo "vce_xlna_xq3_v = $&this"
echo "ic_xlna_xq3_ma = $&current"
let this = v(xdut.xrx.xamplifier.cn_pin) - v(xdut.xrx.xamplifier.xlna.xn)
let vce[3] = this
let current = @q.xdut.xrx.xamplifier.xlna.xq4.qnpn13g2[ic] * 1e3
echo "vce_xlna_xq4_v = $&this"
echo "ic_xlna_xq4_ma = $&current"
let this = v(vdd) - v(xdut.xrx.xamplifier.xbuffer.fp)
let vce[4] = this
let current = @q.xdut.xrx.xamplifier.xbuffer.xq5.qnpn13g2[ic] * 1e3
echo "vce_xbuffer_xq5_v = $&this"
echo "ic_xbuffer_xq5_ma = $&current"
let this = v(vdd) - v(xdut.xrx.xamplifier.xbuffer.fn)
let vce[5] = this
let current = @q.xdut.xrx.xamplifier.xbuffer.xq6.qnpn13g2[ic] * 1e3
echo "vce_xbuffer_xq6_v = $&this"
echo "ic_xbuffer_xq6_ma = $&current"
let this = v(xdut.xrx.xamplifier.xbuffer.fp) - v(xdut.xrx.xamplifier.xbuffer.sp)
let vce[6] = this
let current = @q.xdut.xrx.xamplifier.xbuffer.xq7.qnpn13g2[ic] * 1e3
echo "vce_xbuffer_xq7_v = $&this"
echo "ic_xbuffer_xq7_ma = $&current"
let this = v(xdut.xrx.xamplifier.xbuffer.fn) - v(xdut.xrx.xamplifier.xbuffer.sn)
let vce[7] = this
let current = @q.xdut.xrx.xamplifier.xbuffer.xq8.qnpn13g2[ic] * 1e3
echo "vce_xbuffer_xq8_v = $&this"
echo "ic_xbuffer_xq8_ma = $&current"
let this = v(xdut.xrx.xamplifier.xbias.reference) - v(xdut.xrx.xamplifier.xbias.reference_emitter)
let vce[8] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqreference.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqreference_v = $&this"
echo "ic_xbias_xqreference_ma = $&current"
let this = v(xdut.xrx.xamplifier.xbias.replica_rail_drop) - v(xdut.xrx.xamplifier.xbias.replica_rail_emitter)
let vce[9] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqreplica_rail.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqreplica_rail_v = $&this"
echo "ic_xbias_xqreplica_rail_ma = $&current"
let this = v(xdut.xrx.xamplifier.xbias.sink_rail_drop) - v(xdut.xrx.xamplifier.xbias.sink_rail_emitter)
let vce[10] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqsink_rail.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqsink_rail_v = $&this"
echo "ic_xbias_xqsink_rail_ma = $&current"
let this = v(xdut.xrx.xamplifier.xbias.replica_top) - v(xdut.xrx.xamplifier.xbias.replica_collector)
let vce[11] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqreplica_cascode.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqreplica_cascode_v = $&this"
echo "ic_xbias_xqreplica_cascode_ma = $&current"
let this = v(xdut.xrx.xamplifier.xbias.replica_collector) - v(xdut.xrx.xamplifier.xbias.replica_emitter)
let vce[12] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqreplica.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqreplica_v = $&this"
echo "ic_xbias_xqreplica_ma = $&current"
let this = v(vdd) - v(xdut.xrx.xamplifier.xbias.helper_collector)
let vce[13] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqhelper_diode.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqhelper_diode_v = $&this"
echo "ic_xbias_xqhelper_diode_ma = $&current"
let this = v(xdut.xrx.xamplifier.xbias.helper_collector) - v(xdut.ct)
let vce[14] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqhelper.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqhelper_v = $&this"
echo "ic_xbias_xqhelper_ma = $&current"
let this = v(xdut.xrx.xamplifier.vcas) - v(xdut.xrx.xamplifier.xbias.cascode_middle)
let vce[15] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqcascode_upper.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqcascode_upper_v = $&this"
echo "ic_xbias_xqcascode_upper_ma = $&current"
let this = v(xdut.xrx.xamplifier.xbias.cascode_middle) - v(xdut.xrx.xamplifier.xbias.cascode_low)
let vce[16] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqcascode_lower.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqcascode_lower_v = $&this"
echo "ic_xbias_xqcascode_lower_ma = $&current"
let this = v(xdut.xrx.xamplifier.xbias.sink_reference_collector) - v(xdut.xrx.xamplifier.xbias.sink_reference_emitter)
let vce[17] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqsink_reference.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqsink_reference_v = $&this"
echo "ic_xbias_xqsink_reference_ma = $&current"
let this = v(vdd) - v(xdut.vsink)
let vce[18] = this
let current = @q.xdut.xrx.xamplifier.xbias.xqsink_helper.qnpn13g2[ic] * 1e3
echo "vce_xbias_xqsink_helper_v = $&this"
echo "ic_xbias_xqsink_helper_ma = $&current"
let worst = vecmax(vce)
echo "vce_max_v = $&worst"

* output common-mode level, which the mixer input takes DC coupled
let out_cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm"

* power-down: a transient, because a failed operating point would hide as one
tran 100p 100n
let vce_pd = vector(19)
let vbc_pd = vector(19)
let this = v(xdut.xrx.xamplifier.xlna.xp) - v(xdut.xrx.xamplifier.ep)
meas tran this_end find this at=99n
let vce_pd[0] = this_end
let this = v(xdut.xrx.xamplifier.xlna.xp) - v(xdut.xrx.xamplifier.rxp_pin)
meas tran this_end find this at=99n
let vbc_pd[0] = this_end
let this = v(xdut.xrx.xamplifier.xlna.xn) - v(xdut.xrx.xamplifier.en)
meas tran this_end find this at=99n
let vce_pd[1] = this_end
let this = v(xdut.xrx.xamplifier.xlna.xn) - v(xdut.xrx.xamplifier.rxn_pin)
meas tran this_end find this at=99n
let vbc_pd[1] = this_end
let this = v(xdut.xrx.xamplifier.cp_pin) - v(xdut.xrx.xamplifier.xlna.xp)
meas tran this_end find this at=99n
let vce_pd[2] = this_end
let this = v(xdut.xrx.xamplifier.cp_pin) - v(xdut.xrx.xamplifier.vcas)
meas tran this_end find this at=99n
let vbc_pd[2] = this_end
let this = v(xdut.xrx.xamplifier.cn_pin) - v(xdut.xrx.xamplifier.xlna.xn)
meas tran this_end find this at=99n
let vce_pd[3] = this_end
let this = v(xdut.xrx.xamplifier.cn_pin) - v(xdut.xrx.xamplifier.vcas)
meas tran this_end find this at=99n
let vbc_pd[3] = this_end
let this = v(vdd) - v(xdut.xrx.xamplifier.xbuffer.fp)
meas tran this_end find this at=99n
let vce_pd[4] = this_end
let this = v(vdd) - v(xdut.xrx.xamplifier.cp_buffer)
meas tran this_end find this at=99n
let vbc_pd[4] = this_end
let this = v(vdd) - v(xdut.xrx.xamplifier.xbuffer.fn)
meas tran this_end find this at=99n
let vce_pd[5] = this_end
let this = v(vdd) - v(xdut.xrx.xamplifier.cn_buffer)
meas tran this_end find this at=99n
let vbc_pd[5] = this_end
let this = v(xdut.xrx.xamplifier.xbuffer.fp) - v(xdut.xrx.xamplifier.xbuffer.sp)
meas tran this_end find this at=99n
let vce_pd[6] = this_end
let this = v(xdut.xrx.xamplifier.xbuffer.fp) - v(xdut.vsink)
meas tran this_end find this at=99n
let vbc_pd[6] = this_end
let this = v(xdut.xrx.xamplifier.xbuffer.fn) - v(xdut.xrx.xamplifier.xbuffer.sn)
meas tran this_end find this at=99n
let vce_pd[7] = this_end
let this = v(xdut.xrx.xamplifier.xbuffer.fn) - v(xdut.vsink)
meas tran this_end find this at=99n
let vbc_pd[7] = this_end
let this = v(xdut.xrx.xamplifier.xbias.reference) - v(xdut.xrx.xamplifier.xbias.reference_emitter)
meas tran this_end find this at=99n
let vce_pd[8] = this_end
let this = v(xdut.xrx.xamplifier.xbias.reference) - v(xdut.xrx.xamplifier.xbias.reference)
meas tran this_end find this at=99n
let vbc_pd[8] = this_end
let this = v(xdut.xrx.xamplifier.xbias.replica_rail_drop) - v(xdut.xrx.xamplifier.xbias.replica_rail_emitter)
meas tran this_end find this at=99n
let vce_pd[9] = this_end
let this = v(xdut.xrx.xamplifier.xbias.replica_rail_drop) - v(xdut.xrx.xamplifier.xbias.reference)
meas tran this_end find this at=99n
let vbc_pd[9] = this_end
let this = v(xdut.xrx.xamplifier.xbias.sink_rail_drop) - v(xdut.xrx.xamplifier.xbias.sink_rail_emitter)
meas tran this_end find this at=99n
let vce_pd[10] = this_end
let this = v(xdut.xrx.xamplifier.xbias.sink_rail_drop) - v(xdut.xrx.xamplifier.xbias.reference)
meas tran this_end find this at=99n
let vbc_pd[10] = this_end
let this = v(xdut.xrx.xamplifier.xbias.replica_top) - v(xdut.xrx.xamplifier.xbias.replica_collector)
meas tran this_end find this at=99n
let vce_pd[11] = this_end
let this = v(xdut.xrx.xamplifier.xbias.replica_top) - v(xdut.xrx.xamplifier.vcas)
meas tran this_end find this at=99n
let vbc_pd[11] = this_end
let this = v(xdut.xrx.xamplifier.xbias.replica_collector) - v(xdut.xrx.xamplifier.xbias.replica_emitter)
meas tran this_end find this at=99n
let vce_pd[12] = this_end
let this = v(xdut.xrx.xamplifier.xbias.replica_collector) - v(xdut.ct)
meas tran this_end find this at=99n
let vbc_pd[12] = this_end
let this = v(vdd) - v(xdut.xrx.xamplifier.xbias.helper_collector)
meas tran this_end find this at=99n
let vce_pd[13] = this_end
let this = v(vdd) - v(vdd)
meas tran this_end find this at=99n
let vbc_pd[13] = this_end
let this = v(xdut.xrx.xamplifier.xbias.helper_collector) - v(xdut.ct)
meas tran this_end find this at=99n
let vce_pd[14] = this_end
let this = v(xdut.xrx.xamplifier.xbias.helper_collector) - v(xdut.xrx.xamplifier.xbias.replica_top)
meas tran this_end find this at=99n
let vbc_pd[14] = this_end
let this = v(xdut.xrx.xamplifier.vcas) - v(xdut.xrx.xamplifier.xbias.cascode_middle)
meas tran this_end find this at=99n
let vce_pd[15] = this_end
let this = v(xdut.xrx.xamplifier.vcas) - v(xdut.xrx.xamplifier.vcas)
meas tran this_end find this at=99n
let vbc_pd[15] = this_end
let this = v(xdut.xrx.xamplifier.xbias.cascode_middle) - v(xdut.xrx.xamplifier.xbias.cascode_low)
meas tran this_end find this at=99n
let vce_pd[16] = this_end
let this = v(xdut.xrx.xamplifier.xbias.cascode_middle) - v(xdut.xrx.xamplifier.xbias.cascode_middle)
meas tran this_end find this at=99n
let vbc_pd[16] = this_end
let this = v(xdut.xrx.xamplifier.xbias.sink_reference_collector) - v(xdut.xrx.xamplifier.xbias.sink_reference_emitter)
meas tran this_end find this at=99n
let vce_pd[17] = this_end
let this = v(xdut.xrx.xamplifier.xbias.sink_reference_collector) - v(xdut.vsink)
meas tran this_end find this at=99n
let vbc_pd[17] = this_end
let this = v(vdd) - v(xdut.vsink)
meas tran this_end find this at=99n
let vce_pd[18] = this_end
let this = v(vdd) - v(xdut.xrx.xamplifier.xbias.sink_top)
meas tran this_end find this at=99n
let vbc_pd[18] = this_end

* every net on an HBT terminal, VSS aside
let node_pd = vector(33)
meas tran this_end find v(vdd) at=99n
let node_pd[0] = this_end
meas tran this_end find v(xdut.ct) at=99n
let node_pd[1] = this_end
meas tran this_end find v(xdut.vsink) at=99n
let node_pd[2] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.cn_buffer) at=99n
let node_pd[3] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.cn_pin) at=99n
let node_pd[4] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.cp_buffer) at=99n
let node_pd[5] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.cp_pin) at=99n
let node_pd[6] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.en) at=99n
let node_pd[7] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.ep) at=99n
let node_pd[8] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.rxn_pin) at=99n
let node_pd[9] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.rxp_pin) at=99n
let node_pd[10] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.vcas) at=99n
let node_pd[11] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.cascode_low) at=99n
let node_pd[12] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.cascode_middle) at=99n
let node_pd[13] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.helper_collector) at=99n
let node_pd[14] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.reference) at=99n
let node_pd[15] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.reference_emitter) at=99n
let node_pd[16] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.replica_collector) at=99n
let node_pd[17] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.replica_emitter) at=99n
let node_pd[18] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.replica_rail_drop) at=99n
let node_pd[19] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.replica_rail_emitter) at=99n
let node_pd[20] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.replica_top) at=99n
let node_pd[21] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.sink_rail_drop) at=99n
let node_pd[22] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.sink_rail_emitter) at=99n
let node_pd[23] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.sink_reference_collector) at=99n
let node_pd[24] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.sink_reference_emitter) at=99n
let node_pd[25] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbias.sink_top) at=99n
let node_pd[26] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbuffer.fn) at=99n
let node_pd[27] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbuffer.fp) at=99n
let node_pd[28] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbuffer.sn) at=99n
let node_pd[29] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xbuffer.sp) at=99n
let node_pd[30] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xlna.xn) at=99n
let node_pd[31] = this_end
meas tran this_end find v(xdut.xrx.xamplifier.xlna.xp) at=99n
let node_pd[32] = this_end

* A time past the run's end leaves a meas with its last value, so the
* figures are printed only when the transient reached its end.
let run_end = time[length(time) - 1]
if run_end ge 100n
  let worst = vecmax(vce_pd)
  echo "vce_pd_max_v = $&worst"
  let worst = vecmax(vbc_pd)
  echo "vbc_pd_max_v = $&worst"
  let lowest = vecmin(node_pd)
  echo "hbt_node_pd_min_v = $&lowest"
else
  echo "error: the power-down transient stopped at $&run_end s"
end
.endc
.end
