* bias
.subckt bias IREF PD CT CTS VCAS VSINK VSINKS VDD VDD12 VSS

* reference and npn mirrors, all at 25 uA per unit
* The series switch's source sits at the reference level, about 1 V, so at ss
* and -20 C the body effect leaves its gate only about 0.4 V of overdrive.
XMreference_switch IREF running reference VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=6.8p ad=8.5p ps=42u pd=52u $ opens IREF in power-down, 20 mV drop at ss and -20 C
XQreference reference reference reference_emitter VSS npn13G2 Nx=4 selft={selft} $ reference diode
XRreference reference_emitter VSS VSS rppd w=1u l=7.42u $ 0.2 V degeneration
XQreplica_rail replica_rail_drop reference replica_rail_emitter VSS npn13G2 Nx=2 selft={selft} $ 50 uA into replica rail
XRreplica_rail_emitter replica_rail_emitter VSS VSS rppd w=1u l=15.1u $ 0.2 V degeneration
XRreplica_rail_drop replica_rail replica_rail_drop VSS rppd w=1u l=19u $ limits mirror Vce
XQsink_rail sink_rail_drop reference sink_rail_emitter VSS npn13G2 Nx=2 selft={selft} $ 50 uA into sink rail
XRsink_rail_emitter sink_rail_emitter VSS VSS rppd w=1u l=15.1u $ 0.2 V degeneration
XRsink_rail_drop sink_rail sink_rail_drop VSS rppd w=0.5u l=22.8u $ limits mirror Vce

* replica rail, 1:20
XMreplica_rail_diode replica_rail replica_rail VDD VDD sg13_hv_pmos w=6.25u l=0.5u ng=1 as=2.1p ad=2.1p ps=13.2u pd=13.2u $ rail diode
XMreplica_source replica_top replica_rail VDD VDD sg13_hv_pmos w=125u l=0.5u ng=20 as=23p ad=21p ps=150u pd=140u $ 1 mA into replica

* replica of one LNA input device at a quarter of its current
* The replica and its cascode carry 1 mA without 0.2 V of degeneration because
* the loop forces their current, so self-heating cannot run it up.
XQreplica_cascode replica_top VCAS replica_collector VSS npn13G2 Nx=1 selft={selft} $ matches LNA collector voltage
XQreplica replica_collector CTS replica_emitter VSS npn13G2 Nx=1 selft={selft} $ LNA device replica
XRreplica replica_emitter VSS VSS rsil w=10u l=2.14u $ 2.4 ohm, four times LNA degeneration
XCcompensation replica_top VSS cap_cmim w=63.2u l=63.2u $ 6 pF dominant pole

* beta helper driving the centre tap
XQhelper_diode VDD VDD helper_collector VSS npn13G2 Nx=1 selft={selft} $ keeps helper Vce low
XQhelper helper_collector replica_top CT VSS npn13G2 Nx=1 selft={selft} $ beta helper
XRhelper CT VSS VSS rppd w=1u l=30.5u $ 110 uA helper bias
* 1 pF is 5.7 ohm at 28 GHz and keeps the helper's output pole near 0.7 GHz,
* above the loop crossover of 0.2 to 0.45 GHz.
XCcentre_tap CT VSS cap_cmim w=25.8u l=25.8u $ centre-tap decoupling

* cascode rail, two diodes and a resistor so that VCAS tracks VBE and half of VDD
XMcascode_supply cascode_supply powered_down VDD VDD sg13_hv_pmos w=20u l=0.5u ng=4 as=3.6p ad=2.7p ps=27u pd=24u $ opens in power-down
XRcascode_top cascode_supply VCAS VSS rppd w=1u l=16.7u $ 4.4 kohm feed
XQcascode_upper VCAS VCAS cascode_middle VSS npn13G2 Nx=1 selft={selft} $ stack diode
XQcascode_lower cascode_middle cascode_middle cascode_low VSS npn13G2 Nx=1 selft={selft} $ stack diode
XRcascode_bottom cascode_low VSS VSS rppd w=1u l=29.2u $ sets VCAS level

* sink reference
* The sink helper's base sits one VBE above VSINK, about 0.2 V below VDD at ss
* and -20 C, so the sink rail runs in weak inversion to stay saturated there.
XMsink_rail_diode sink_rail sink_rail VDD VDD sg13_hv_pmos w=120u l=0.5u ng=12 as=22p ad=21p ps=140u pd=135u $ rail diode
XMsink_source sink_top sink_rail VDD VDD sg13_hv_pmos w=120u l=0.5u ng=12 as=22p ad=21p ps=140u pd=135u $ 50 uA into sink reference
XRsink_drop sink_top sink_reference_collector VSS rppd w=0.5u l=22.8u $ limits reference Vce
XQsink_reference sink_reference_collector VSINKS sink_reference_emitter VSS npn13G2 Nx=1 selft={selft} $ scaled sink replica, senses VSINK
XRsink_reference sink_reference_emitter VSS VSS rppd w=0.5u l=24.2u $ ratioed to the 125 ohm sinks
XQsink_helper VDD sink_top VSINK VSS npn13G2 Nx=10 selft={selft} $ beta helper for VSINK
XCsink_compensation sink_top VSS cap_cmim w=10u l=10u $ 150 fF dominant pole
XRsink_helper VSINK VSS VSS rhigh w=0.5u l=25.7u $ 20 uA helper bias

* level shifter for PD
XMinput_pmos input_bar PD VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ input inverter
XMinput_nmos input_bar PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u $ input inverter
XMshift_left_nmos shift_left PD VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u $ shifter pull-down
XMshift_right_nmos shift_right input_bar VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u $ shifter pull-down
XMshift_left_pmos shift_left shift_right VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u $ cross-coupled load
XMshift_right_pmos shift_right shift_left VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u $ cross-coupled load
XMrunning_pmos running shift_right VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ buffer
XMrunning_nmos running shift_right VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ buffer
XMpowered_down_pmos powered_down running VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u $ switch driver
XMpowered_down_nmos powered_down running VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ switch driver

* power-down switches
XMoff_reference reference powered_down VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ holds mirror bases
XMoff_centre_tap CT powered_down VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ grounds CT
XMoff_sense CTS powered_down VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ holds replica base
XMoff_cascode VCAS powered_down VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ grounds VCAS
XMoff_cascode_middle cascode_middle powered_down VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ holds lower diode base
XMoff_sink VSINK powered_down VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ grounds VSINK
XMoff_replica_top replica_top powered_down VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ holds helper base
* VCAS drags the replica cascode's emitter below VSS in power-down, and this
* resistor returns it. A power-down switch there left ngspice without a
* power-down operating point at ss_hot.
XRreplica_collector replica_collector VSS VSS rhigh w=0.5u l=124u $ 400 kohm, 3 uA when biased
XMoff_sink_top sink_top powered_down VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ holds sink helper base
XMoff_replica_rail replica_rail running VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ turns rail off
XMoff_sink_rail sink_rail running VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ turns rail off

* start path, armed in power-down and latched off once CT passes about 0.6 V
* An lv device senses CT so that the start ends well before CT settles. Its hv
* cascode at VDD12 keeps the lv drain below 0.7 V.
XMdone_reset done_bar running VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ arms in power-down
XMdone_sense sense_drain CT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ senses CT
XMdone_cascode done_bar VDD12 sense_drain VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ protects sense device
XMdone_keep done_bar done VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u $ latches done
XMdone_pmos done done_bar VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u $ high-threshold inverter
XMdone_nmos done done_bar VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u $ high-threshold inverter
XMstart_pmos_power start_stack powered_down VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ NOR of PD and done
XMstart_pmos_done start done start_stack VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ NOR of PD and done
XMstart_nmos_power start powered_down VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ NOR of PD and done
XMstart_nmos_done start done VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ NOR of PD and done
* The charge followers stop one body-effected threshold below VDD, and the
* latch turns them off before the nodes they charge settle.
XMcharge_top VDD start replica_top VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=8.5p ad=6.8p ps=52u pd=42u $ charges helper base, hence CT
XMcharge_cascode VDD start VCAS VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ charges VCAS
XMcharge_sink VDD start sink_top VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ charges sink helper base

* wire loads
C_wire_ct CT VSS 4f
C_wire_vcas VCAS VSS 4f
C_wire_vsink VSINK VSS 4f
C_wire_reference reference VSS 2f
C_wire_shift_left shift_left VSS 2f
C_wire_shift_right shift_right VSS 2f
C_wire_running running VSS 4f
C_wire_powered_down powered_down VSS 4f
.ends bias
