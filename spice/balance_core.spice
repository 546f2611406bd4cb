* balance_core, IHP SG13G2
*
* Each bit is a top MIM, an NMOS switch and a bottom MIM to VSS. The switch drain
* and source sit at the complement of the gate (0 V when on, off_level when off),
* so the bottom MIM is the RF return of the source. The bit capacitance is the
* series pair, and both MIMs count in the on and off figures.
* The gates are fed through rhigh so that they float at 28 GHz. Cgd then sits in
* series with Cgs, which lowers the off capacitance and raises its Q. The price
* is a slow code change. In benches/code_change.sp at tt on the extraction, an
* MSB that turns on reaches its bias in 0.22 us, and one that turns off takes
* 4.7 us, because its bottom MIMs draw the off_level rail down to 0.59 V.
* Each bottom MIM is as tall as its top MIM, split in two where it would
* pass the generator's 30 um side, so that the bits stack closely along the
* short RF strips.
* The switches use the kit RF model (rfmode=1), whose bulk and junction
* resistances hold the all-off C1 bank's Q near 10 (20 with the drawn wiring).
* Their drains take the inner diffusions, so the node with the large swing has
* the smaller junction.
* Each bank returns to ground through its own plane and via field, VSS_C1 for
* the C1 bank and VSS_C2 for the C2 bank, and the termination through its own
* bar and via field, VSS_T. The macro's top-metal ground joins them to VSS, and
* the top level carries each return's inductance in series with its bank or
* the termination alone.
.subckt balance_core BAL TERM B0 B1 B2 B3 B4 B5 B6 B7 VDD12 VSS VSS_C1 VSS_C2 VSS_T

* C1 bank on BAL, bit 0 (30 fF)
XNA0 complement0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPA0 complement0 B0 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n, mid-rail trip
XNB0 drive0 complement0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate resistor sets the edge
XPB0 drive0 complement0 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNC0 bias0 drive0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPC0 bias0 drive0 off_level VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ high level is off_level
XRG0 drive0 gate0 VSS rhigh w=0.5u l=15u b=0 $ 49 kohm, gate floats at RF
XSW0 drain0 gate0 source0 VSS sg13_lv_nmos w=14.4u l=0.13u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u rfmode=1 $ 2 x 7.2 um, off capacitance small beside its wiring
XRD0 drain0 bias0 VSS rhigh w=0.5u l=15u b=0 $ drain bias, 49 kohm
XRS0 source0 bias0 VSS rhigh w=0.5u l=15u b=0 $ source bias, 49 kohm
XCT0 BAL drain0 cap_cmim w=5u l=5u $ 41 fF, with the switch's 10 fF off for a 25.6 fF step
XCB0 source0 VSS_C1 cap_cmim w=7.35u l=16.5u $ 183 fF source return, as tall as the top MIM

* C1 bank, bit 1 (60 fF)
XNA1 complement1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPA1 complement1 B1 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNB1 drive1 complement1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate resistor sets the edge
XPB1 drive1 complement1 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNC1 bias1 drive1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPC1 bias1 drive1 off_level VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ high level is off_level
XRG1 drive1 gate1 VSS rhigh w=0.5u l=15u b=0 $ 49 kohm
XSW1 drain1 gate1 source1 VSS sg13_lv_nmos w=38.4u l=0.13u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u rfmode=1 $ 8 x 4.8 um
XRD1 drain1 bias1 VSS rhigh w=0.5u l=15u b=0 $ drain bias
XRS1 source1 bias1 VSS rhigh w=0.5u l=15u b=0 $ source bias
XCT1 BAL drain1 cap_cmim w=7.2u l=7.2u $ 79 fF, trimmed for a binary step
XCB1 source1 VSS_C1 cap_cmim w=7.2u l=28.8u $ 313 fF, four times the top, as tall as it

* C1 bank, bit 2 (120 fF)
XNA2 complement2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPA2 complement2 B2 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNB2 drive2 complement2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate resistor sets the edge
XPB2 drive2 complement2 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNC2 bias2 drive2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPC2 bias2 drive2 off_level VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ high level is off_level
XRG2 drive2 gate2 VSS rhigh w=0.5u l=15u b=0 $ 49 kohm
XSW2 drain2 gate2 source2 VSS sg13_lv_nmos w=76.8u l=0.13u ng=16 as=16.03p ad=14.59p ps=93.08u pd=82.88u rfmode=1 $ 16 x 4.8 um
XRD2 drain2 bias2 VSS rhigh w=0.5u l=15u b=0 $ drain bias
XRS2 source2 bias2 VSS rhigh w=0.5u l=15u b=0 $ source bias
XCT2 BAL drain2 cap_cmim w=10.1u l=10.1u $ 155 fF
XCB2a source2 VSS_C1 cap_cmim w=10.1u l=20.2u $ 615 fF in two halves
XCB2b source2 VSS_C1 cap_cmim w=10.1u l=20.2u

* C1 bank, bit 3 (240 fF)
XNA3 complement3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPA3 complement3 B3 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNB3 drive3 complement3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate resistor sets the edge
XPB3 drive3 complement3 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNC3 bias3 drive3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPC3 bias3 drive3 off_level VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ high level is off_level
XRG3 drive3 gate3 VSS rhigh w=0.5u l=15u b=0 $ 49 kohm, gate settles in 0.2 us
XSW3 drain3 gate3 source3 VSS sg13_lv_nmos w=153.6u l=0.13u ng=32 as=30.62p ad=29.18p ps=176u pd=165.8u rfmode=1 $ 32 x 4.8 um
XRD3 drain3 bias3 VSS rhigh w=0.5u l=15u b=0 $ drain bias
XRS3 source3 bias3 VSS rhigh w=0.5u l=15u b=0 $ source bias, 60 ns with the bottom MIMs
XCT3 BAL drain3 cap_cmim w=14.25u l=14.25u $ 307 fF
XCB3a source3 VSS_C1 cap_cmim w=14.25u l=28.5u $ 1.22 pF in two halves
XCB3b source3 VSS_C1 cap_cmim w=14.25u l=28.5u

* C2 bank on TERM, bit 0 (30 fF)
XNA4 complement4 B4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPA4 complement4 B4 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNB4 drive4 complement4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate resistor sets the edge
XPB4 drive4 complement4 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNC4 bias4 drive4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPC4 bias4 drive4 off_level VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ high level is off_level
XRG4 drive4 gate4 VSS rhigh w=0.5u l=15u b=0 $ 49 kohm
XSW4 drain4 gate4 source4 VSS sg13_lv_nmos w=14.4u l=0.13u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u rfmode=1 $ 2 x 7.2 um
XRD4 drain4 bias4 VSS rhigh w=0.5u l=15u b=0 $ drain bias
XRS4 source4 bias4 VSS rhigh w=0.5u l=15u b=0 $ source bias
XCT4 TERM drain4 cap_cmim w=5u l=5u $ 41 fF
XCB4 source4 VSS_C2 cap_cmim w=7.35u l=16.5u $ 183 fF source return, as tall as the top MIM

* C2 bank, bit 1 (60 fF)
XNA5 complement5 B5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPA5 complement5 B5 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNB5 drive5 complement5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate resistor sets the edge
XPB5 drive5 complement5 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNC5 bias5 drive5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPC5 bias5 drive5 off_level VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ high level is off_level
XRG5 drive5 gate5 VSS rhigh w=0.5u l=15u b=0 $ 49 kohm
XSW5 drain5 gate5 source5 VSS sg13_lv_nmos w=38.4u l=0.13u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u rfmode=1 $ 8 x 4.8 um
XRD5 drain5 bias5 VSS rhigh w=0.5u l=15u b=0 $ drain bias
XRS5 source5 bias5 VSS rhigh w=0.5u l=15u b=0 $ source bias
XCT5 TERM drain5 cap_cmim w=7.2u l=7.2u $ 79 fF
XCB5 source5 VSS_C2 cap_cmim w=7.2u l=28.8u $ 313 fF

* C2 bank, bit 2 (120 fF)
XNA6 complement6 B6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPA6 complement6 B6 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNB6 drive6 complement6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate resistor sets the edge
XPB6 drive6 complement6 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNC6 bias6 drive6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPC6 bias6 drive6 off_level VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ high level is off_level
XRG6 drive6 gate6 VSS rhigh w=0.5u l=15u b=0 $ 49 kohm
XSW6 drain6 gate6 source6 VSS sg13_lv_nmos w=76.8u l=0.13u ng=16 as=16.03p ad=14.59p ps=93.08u pd=82.88u rfmode=1 $ 16 x 4.8 um
XRD6 drain6 bias6 VSS rhigh w=0.5u l=15u b=0 $ drain bias
XRS6 source6 bias6 VSS rhigh w=0.5u l=15u b=0 $ source bias
XCT6 TERM drain6 cap_cmim w=10.1u l=10.1u $ 155 fF
XCB6a source6 VSS_C2 cap_cmim w=10.1u l=20.2u $ 615 fF in two halves
XCB6b source6 VSS_C2 cap_cmim w=10.1u l=20.2u

* C2 bank, bit 3 (240 fF)
XNA7 complement7 B7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPA7 complement7 B7 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNB7 drive7 complement7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate resistor sets the edge
XPB7 drive7 complement7 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
XNC7 bias7 drive7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DC loads only
XPC7 bias7 drive7 off_level VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ high level is off_level
XRG7 drive7 gate7 VSS rhigh w=0.5u l=15u b=0 $ 49 kohm
XSW7 drain7 gate7 source7 VSS sg13_lv_nmos w=153.6u l=0.13u ng=32 as=30.62p ad=29.18p ps=176u pd=165.8u rfmode=1 $ 32 x 4.8 um
XRD7 drain7 bias7 VSS rhigh w=0.5u l=15u b=0 $ drain bias
XRS7 source7 bias7 VSS rhigh w=0.5u l=15u b=0 $ source bias
XCT7 TERM drain7 cap_cmim w=14.25u l=14.25u $ 307 fF
XCB7a source7 VSS_C2 cap_cmim w=14.25u l=28.5u $ 1.22 pF in two halves
XCB7b source7 VSS_C2 cap_cmim w=14.25u l=28.5u

* Termination and C2 offset
* Loss in the C2 switches lowers the real part at TERM, so a 50 ohm antenna needs
* 350 to 520 fF on TERM rather than the lossless 300 fF. A fixed 35 fF with the
* drawn wiring keeps that code inside the bank over the VSWR 1.3 circle, and it
* counts in the C2 all-off capacitance.
XCF TERM VSS_T cap_cmim w=4.6u l=4.6u $ 35 fF offset
XRT0 TERM VSS_T VSS rppd w=5u l=3.59u b=0 $ 200 ohm strip
XRT1 TERM VSS_T VSS rppd w=5u l=3.59u b=0 $ four in parallel, 50 ohm
XRT2 TERM VSS_T VSS rppd w=5u l=3.59u b=0 $ 20 um total width
XRT3 TERM VSS_T VSS rppd w=5u l=3.59u b=0 $ 0.6 mA/um at +15 dBm TX

* Off-state bias
* An off bit's drain carries about 0.84 of the BAL swing on top of its bias,
* and the kit allows 1.6 V from drain to body. A bias of two thirds of VDD12
* leaves that pair room for 0.9 V peak on BAL and keeps the drain above VSS at
* the rated swing. Nine equal rhigh strips draw 1 uA from VDD12.
XRO0 VDD12 off_upper1 VSS rhigh w=0.5u l=40u b=0 $ 130 kohm unit
XRO1 off_upper1 off_upper2 VSS rhigh w=0.5u l=40u b=0 $ three units above
XRO2 off_upper2 off_level VSS rhigh w=0.5u l=40u b=0
XRO3 off_level off_lower1 VSS rhigh w=0.5u l=40u b=0 $ six units below
XRO4 off_lower1 off_lower2 VSS rhigh w=0.5u l=40u b=0
XRO5 off_lower2 off_lower3 VSS rhigh w=0.5u l=40u b=0
XRO6 off_lower3 off_lower4 VSS rhigh w=0.5u l=40u b=0
XRO7 off_lower4 off_lower5 VSS rhigh w=0.5u l=40u b=0
XRO8 off_lower5 VSS VSS rhigh w=0.5u l=40u b=0
* The rail charges the bottom MIM of each bit that turns off, so it has its own reservoir.
XCO off_level VSS cap_cmim w=30u l=30u $ 1.4 pF reservoir
.ends balance_core
