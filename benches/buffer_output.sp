arlet-duplex buffer_output: the buffer's output impedance from 1 to 100 GHz
* The buffer is fed from the lumped tank with the LNA's 200 ohm loads, the
* inductive source that can make a follower's output resistance negative, and
* from its carried input and output routes. A servo holds the two followers at
* 8 mA, as the bias cell's sink loop does, and its 1 F keeps VSINK at AC ground.
* Each output is probed alone with 1 A and no load, which a load would only mask.
.param selft=1
.include benches/constants.spice
.include spice/passives.spice
.include spice/arlet_rx.spice
Xdut CP_PIN CN_PIN OUTP_PIN OUTN_PIN VSINK VDD_SENSE 0 buffer
Xroutes CP CP_PIN CN CN_PIN OUTP_PIN OUTP OUTN_PIN OUTN buffer_routes
Vvdd VDD 0 {vdd}
Vsense VDD VDD_SENSE 0

* tank and the LNA's loads
Xtank_p VDD CP inductor l={tank}
Xtank_n VDD CN inductor l={tank}
Rload_p VDD CP 200
Rload_n VDD CN 200

* follower current servo
Bservo 0 VSINK i = 1 * (8m - i(Vsense))
Cservo VSINK 0 1
.nodeset v(VSINK) = 1.3

Iprobe_p 0 OUTP dc 0 ac 1
Iprobe_n 0 OUTN dc 0 ac 0

.control
set num_threads=1
op
let follower_ma = i(Vsense) * 1e3 / 2
echo "follower_ma = $&follower_ma"
ac dec 50 1e9 100e9
let zout_p = v(OUTP)
alter Iprobe_p acmag = 0
alter Iprobe_n acmag = 1
ac dec 50 1e9 100e9
let zout_n = v(OUTN)
let zout_p = ac1.zout_p
let zout_least = vecmin(real(zout_p))
let zout_n_least = vecmin(real(zout_n))
if zout_n_least lt zout_least
  let zout_least = zout_n_least
end
echo "zout_re_min_ohm = $&zout_least"
* at the carrier, for the schematic against the extraction
alter Iprobe_n acmag = 0
alter Iprobe_p acmag = 1
ac lin 1 $&carrier $&carrier
let zout_re = real(v(OUTP))
let zout_im = imag(v(OUTP))
echo "zout_re_28_ohm = $&zout_re"
echo "zout_im_28_ohm = $&zout_im"
.endc
.end
