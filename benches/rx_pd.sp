arlet-duplex rx_pd: supply current in power-down with the reference current applied
* Self-heating off is exact here because no HBT dissipates in power-down. The
* biased start before power-down then runs without self-heating, which does not
* bear on a figure taken in power-down.
.param selft=0 code=135 pd_start=0 pd_end={vdd12} pd_delay=20n
.param ant_ac=0 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}
.param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}
.include benches/sources.spice
Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx

.control
* The kit's RF switch model keeps its channel charge in internal nodes. With
* the off bits biased at two thirds of VDD12, their wobble held the step near
* 2 ps at the default charge tolerance of 10 fC, and a run took 12 minutes.
* At 30 fC it takes 14 s, and idd_pd_ua at ss_hot moved by 8 ppm.
option method=gear chgtol=3e-14
* biased at the operating point, power-down from 20 ns
tran 100p 200n
let supply_current = abs(i(vdd))
let supply12_current = abs(i(vdd12))
meas tran idd_avg avg supply_current from=180n to=200n
meas tran idd12_avg avg supply12_current from=180n to=200n
meas tran done_end find v(xdut.xrx.xamplifier.xbias.done) at=200n
meas tran done_bar_end find v(xdut.xrx.xamplifier.xbias.done_bar) at=200n
let idd_pd = (idd_avg + idd12_avg) * 1e6
* Armed is done_bar high and done low, so that the start path fires when PD falls.
let half = 0.5 * mean(v(vdd))
let latch_armed = done_bar_end gt half and done_end lt half
* A window past the last time point averages without an error, so the figures
* are printed only when the transient reached its end.
let run_end = time[length(time) - 1]
if run_end ge 200n
  echo "idd_pd_ua = $&idd_pd"
  echo "latch_armed = $&latch_armed"
else
  echo "error: the transient stopped at $&run_end s, before the end of its window"
end
.endc
.end
