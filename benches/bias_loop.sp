arlet-duplex bias_loop: Tian loop gain of the bias cell's CT and VSINK loops, with their real loads
* The CT loop is broken between the helper's output CT and the replica's base
* CTS, the VSINK loop between the sink helper's output VSINK and the sink
* reference's base VSINKS. Each loop is measured with the other closed.
.param selft=1 code=135 pd_start=0 pd_end=0 pd_delay=1n
.param ant_ac=0 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant bal outp outn pd iref probe sense sink_probe sink_sense vdd vdd12 0 receiver
Xbalance bal b0 b1 b2 b3 b4 b5 b6 b7 vdd12 0 balance_network

* Tian probe of the CT loop
Vprobe probe sense dc 0 ac 1
Iprobe 0 probe dc 0 ac 0

* Tian probe of the VSINK loop
Vsink_probe sink_probe sink_sense dc 0 ac 0
Isink_probe 0 sink_probe dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 100e9
let node = v(probe)
let probe_current = i(vprobe)
wrdata bias_loop_ct_voltage.txt node probe_current
destroy all
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1e3 100e9
let node = v(probe)
let probe_current = i(vprobe)
wrdata bias_loop_ct_current.txt node probe_current
destroy all
alter iprobe acmag = 0

alter vsink_probe acmag = 1
ac dec 20 1e3 100e9
let node = v(sink_probe)
let probe_current = i(vsink_probe)
wrdata bias_loop_vsink_voltage.txt node probe_current
destroy all
alter vsink_probe acmag = 0
alter isink_probe acmag = 1
ac dec 20 1e3 100e9
let node = v(sink_probe)
let probe_current = i(vsink_probe)
wrdata bias_loop_vsink_current.txt node probe_current
.endc
.end
