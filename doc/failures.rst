Design failures
===============

Each failure met on the way, with its cause and its fix.

Hybrid match of the plan
------------------------

The plan's match (100 fF in series at ANT and BAL, 50 fF shunt on each RX line,
200 ohm differential load) gave 7.0 dB of ANT-to-RX loss instead of the 3.5 dB
it expected, on the plan's own hybrid model (schematic, ``hyb.cir`` hand run at
28 GHz). Most of the missing power was dissipated in the winding resistance by
circulating current. With the coupling and Q moved to the full windings (case C1
of the design review) it was 8.2 dB. We fitted the half-windings, the series
capacitors and the LNA input resistance numerically for the least loss at 28 GHz
with S11 below -12 dB from 27 to 29 GHz. The optimum is 215 pH primary halves,
300 pH secondary halves, about 110 fF in series at ANT and BAL and no shunt
capacitors, for 4.0 dB, which is the 3 dB split plus the 0.96 dB least loss of a
k = 0.75, Q = 12 transformer.

Common-mode oscillation of the LNA and buffer
---------------------------------------------

The first cut put the tank resistor across the collectors. The differential
mode was damped, but the common mode saw the bare 400 pH, Q = 15 tank, and the
followers turned it into a negative output resistance (Re Z = -51 ohm at
45 GHz for the two outputs driven together). The first ``rx_settle`` run
oscillated at 45 GHz with 1.8 V peak to peak on V(OUTP) + V(OUTN), while
V(OUTP, OUTN) still looked settled. We moved the tank resistors to run from each
collector to VDD, which damps both modes alike. The least real part of the
common-mode output impedance is now positive from 1 to 100 GHz.

Operating point of the bias cell
--------------------------------

From a cold start, ngspice's direct Newton iteration does not converge on the
receiver at any corner, so every operating point falls back to gmin stepping.
At tt one operating point of the whole receiver takes 1.44 s that way and 0.70 s
with ``noopiter``, against 0.15 s for a direct iteration that converges. The
code searches of ``rx_ac`` and ``duplex`` make 512 operating points a run, so
most of their CPU time goes here.

We traced the cause with hand runs at tt (schematic). The bias cell alone
needs gmin stepping, and the LNA, buffer, hybrid and balance network add
nothing to it. With a nodeset at every node at its solution, direct iteration
converges in 0.15 s. Removing nodesets one at a time leaves seven that it needs,
all in the bias cell. They fall in three groups.

- The power-down level shifter's cross-coupled pair (``shift_right``,
  ``powered_down``) and the start latch's output (``start``). From the all-zero
  start both sides of each latch are off, which is its metastable point.
- The reference branch (``reference``). Its only path from the generator is the
  series power-down switch, which is off at the all-zero start, so the pin
  carries the full reference current into nothing but gmin.
- The replica loop (``replica_top``, ``replica_collector``) and the sink rail
  (``sink_rail_drop``), collector nodes of high-gain loops fed by mirrors.

With the shifter and start logic replaced by ideal levels the cell still needs
gmin stepping, and so it does with self-heating off in every device. The
structures are what the cell needs: the latches hold zero current in
power-down, the series switch opens IREF there, and the loops' gain sets CT and
VSINK against self-heating. The seven nodesets did not make a robust mend
either. Rounded to 10 mV, the same values again fell back to gmin stepping.
We kept the circuit and ``noopiter`` in the benches that make many operating
points (``rx_ac``, ``rx_stab`` and the model bench's transistor runs), and
the CPU time stays as the README gives it.

Power-down transients with reltol = 1e-4
----------------------------------------

``rx_pd`` took about 36 s of CPU for each nanosecond with gear integration and
reltol = 1e-4, which puts a 200 ns run near two hours. In power-down the
receiver's internal nodes are held only by leakage, and the tighter tolerance
forces sub-picosecond steps there. With the default reltol of 1e-3 and gear it
takes about a second a nanosecond. ``rx_pd``, ``rx_power``, ``rx_dc`` and
``rx_ip3`` use gear with the default tolerance. ``rx_settle`` does too, against
the plan's reltol = 1e-4: with it, one run at tt took 13 CPU minutes and its
PD-low operating point failed. With the default tolerance a run takes about 6
CPU minutes, self-heating stays on and nothing stalled, and the end of the
150 ns release run agrees with the separate settled run within 0.1 dB
(``tail_error_db``).

Full-duplex transient read 11 dB too much isolation
---------------------------------------------------

The first ``duplex`` run (schematic, tt, code 166) read 48.0 dB of isolation
where ``rx_ac`` reads 36.1 dB at the same code. The ANT path agreed within
0.1 dB, but the TX tone at the LNA input was 3.7 times smaller in the
transient than in the AC run, also with TX at -30 dBm, so it was no large-signal
effect. That tone is the residue of two paths that cancel to about 1 %, and
gear integration at 1 ps steps (36 a carrier cycle) damps the two paths
unequally by more than that. Trapezoidal integration at 0.25 ps gives 0.0228
V/V against 0.0231 V/V in AC. The bench now runs trapezoidal at 0.25 ps. The
envelope and gain benches keep gear, where the error is below 0.1 dB.

Reference current burned in power-down
--------------------------------------

In the first cut, XMoff_reference shorted the IREF pin to VSS in power-down,
so the 100 uA reference kept flowing. ``rx_pd`` did not count it, because it
fed the pin from a current source returned to ground, and ``rx_power`` added
the reference to VDD by hand. The design review found the reference burned in
power-down. With the switch put back on the pin (the planted fault
``fault_powerdown_switch``), ``rx_pd`` reads about 102 uA at every corner
against the 10 uA limit. We now open the reference branch in power-down. A
series hv switch, on while the receiver runs, joins IREF to the reference
diode, and XMoff_reference holds the mirror bases at VSS. The bench's generator
is fed from VDD and its current falls to zero as the pin rises to VDD, so
I(Vdd) counts the reference in both benches. ``rx_pd`` now starts biased and
enters power-down at 20 ns, and it reports whether the start latch is armed
again at the end.

ngspice's ``meas`` does not fail on a window past the last time point. It
averages what data there is, and over a window wholly past the end it returns
zero, which would read as a passing power-down current if the transient stopped
early. ``rx_pd`` prints its figures only when the transient reached its end.

Off switches over the kit's 1.6 V
---------------------------------

The first bank biased each off switch's drain and source at VDD12 through rhigh.
An off drain carries most of the BAL swing (0.65 V peak for 0.70 V on BAL at the
50 ohm code, in ``bank_stress`` at tt on the schematic), so with the 1.2 V bias
the drain-to-body pair reached 1.85 V at +10 dBm at the TX port, over the 1.6 V
that the kit allows on every pair. Stacking switches would divide drain to
source and gate to drain but not the top drain to the body. We now bias the off
drains and sources at two thirds of VDD12 from a 1 uA rhigh divider (off_level),
through a third inverter in each bit's driver whose PMOS source sits on that
rail. ``bank_stress`` prints the pair voltages of every bank device and the
highest TX power within 1.6 V.

Long RF strips
--------------

The first drawing stacked the bits of each bank along a strip fed from one end,
82 and 92 um from pin to far end. By the layout script's estimate that is 45 and
53 pH, and at 28 GHz 45 pH in series with a 450 fF bank makes it act as about
1.2 pF, which wrecks the binary steps. We now feed each strip at its middle
with the two largest bits beside the pin and the termination in its own short
row next to TERM, and each bottom MIM lies along its row, split in two where it
would pass the generator's 30 um side. The strips came to 8.3 and 8.6 pH.

Switch wiring doubled the off capacitance
-----------------------------------------

The first extraction showed each bit's off capacitance nearly doubled and its
on/off ratio between 1.75 and 2.88 (``core_bank`` at tt on the extraction). The
drain and source stripes of every switch carried Metal1 to Metal3 over their
whole length at 0.51 um pitch, which put 67 fF from drain to source across the
32-finger switch. The stripes now keep only their Metal1, and each drain leaves
at one end into a drain comb and each source at the other into a source comb.
Bit 0 still read 2.74, because its series pair of top MIMs and its four fingers
left its wiring a large share of its off capacitance. It now has one 5 um top
MIM and two 7.2 um fingers, and reads 3.94 on the extraction.

Banks moved by the drawn capacitance
------------------------------------

A model of the schematic's banks, taking each bit's on and off admittance from
``core_bank``, put the C2 code at its end for antennas of higher resistance than
50 ohm on the VSWR 1.3 circle, and Lser went from 190 to 200 pH to bring it
inward. The extraction then added about 50 fF to the all-off C1 bank and
65 fF to the C2 bank at tt, which moved both banks' codes down by two to three
steps and put the all-off C2 bank over its 200 fF budget. We cut the fixed C2
offset from 75 to 35 fF and Lser back to 190 pH, which the bank model put at
least two steps inside both banks over the VSWR 1.3 circle at every corner.
``make coverage`` runs the receiver over that circle.

Twelve-minute power-down runs
-----------------------------

With the off bits biased at two thirds of VDD12, ``rx_pd`` at ss_hot took 12 CPU
minutes on the extraction where it had taken 10 s. The step stayed near 2 ps
over the whole 200 ns. Four off RF switches on one bank node were enough to show
it in a plain deck, one was not, and a bias of VDD12 did not show it. The kit's
RF switch model keeps its channel charge in internal nodes, and their truncation
error held the step at the default charge tolerance of 10 fC. ``rx_pd``,
``rx_power`` and ``rx_dc`` set chgtol to 30 fC, which brings ``rx_pd`` back to
14 s and moved idd_pd_ua at ss_hot by 8 ppm.

ngspice traps met on the way
----------------------------

A ``.param`` that signoff sets for a sweep with ``--at`` loses to the deck's own
``.param`` of the same name, because ngspice keeps the last definition, so a
swept value that a deck also defines never reaches the run. ``make coverage``
therefore writes a copy of ``rx_ac.sp`` for each antenna that sets it after the
include. ``pi`` is not defined in ngspice's parameter expressions, and a
``.param`` is not seen in a control section without ``.csparam``.

No power-down operating point at 85 C
-------------------------------------

``rx_settle`` starts from the power-down operating point. In the first CI run
with the reference opened in power-down, ngspice found none at ss_hot: dynamic
and true gmin stepping and source stepping all failed, with the trouble in the
LNA's input HBT. A deck holding only that operating point converged there with
self-heating off, and with the old bias cell that shorted IREF to VSS. Its
nodes sit where power-down puts them (the LNA's cascode emitter at 0.35 mV, CT
at ground), so the circuit has the one solution and the solver loses its way.
The bench's reference generator, whose current fell to zero within 30 mV of
VDD, was the stiff element. With a knee of 0.3 V, a mirror's headroom, the
operating point converges at every locked corner. ``option rshunt``,
``noopiter``, larger iteration limits, a nodeset on IREF and a resistor from
each cascode emitter to VSS did not help.

``make crossed`` (``doc/records/crossed_corners.rst``) still found no such
operating point at ff, 85 C and 2.375 V (x_ff_hot_low), where rx_pd, which
enters power-down from the biased state, met its row. Since the ramped
transient became ``rx_settle``'s fallback (Power-down operating point with the
route inductors, below), the receiver settles there in 7.3 ns, in the record's
run with the blocks extracted.

Verilog-A windings stalled the model's transient
------------------------------------------------

The first model wrote each inductor as a voltage contribution,
``V(a, b) <+ r * I(a, b) + ddt(l * I(a, b))``. OpenVAF compiled it and AC and
noise agreed with the schematic's hybrid to nine digits, but every ngspice
transient stopped with "Timestep too small" within 30 ps, also for one inductor
into one capacitor. We now hold each winding current as the potential of an
internal node, ``I(a, b) <+ V(x)`` with ``I(x) <+ r * V(x) - V(a, b) + ddt(l * V(x))``.
The same one-inductor circuit then runs, and at the 1 ns sample we compared its
voltage equals that of ngspice's own L and C to ten digits. The hybrid's AC and
noise are unchanged.

Power-down operating point with a switch on the replica's cascode emitter
-------------------------------------------------------------------------

In power-down VCAS falls to VSS, and the cascodes' base-emitter capacitance
pulls their emitters about 0.3 V below VSS, where nothing returns them. We
first gave the LNA's cascode emitters 100 kohm to VSS and the replica's
cascode emitter a power-down switch. In the next sign-off run (schematic with
the extracted core) ``rx_settle`` found no power-down operating point at
ss_hot: gmin stepping, source stepping and the transient operating point all
failed. Without that switch the operating point converged. The replica's
cascode emitter now returns through 400 kohm, like the LNA's, which takes 3 uA
of the replica's 1 mA when biased. The power-down operating point then
converged at all four corners in hand runs.

Probe paths into the grounded core on the extraction
----------------------------------------------------

With each bank's return carried, balance_network holds the core one level
deeper (``xcore.xcore``). On the extraction signoff rewrote the probe
``xcore.xcore.drain0`` of ``bank_stress`` to ``xcore.xcore_drain0``, a vector
that does not exist, so the bench failed. Both core benches now name the
path in a control variable (``set core``, then ``v({$core}.drain0)``).

Via fields of the bank grounds
------------------------------

Four drawing faults met while grounding each bank through its own fields, each
found by the kit's DRC deck or by LVS:

- The rppd cells already carry Via1 on their heads, so a via stack from
  Metal1 drew a second, interleaved array (88 V1.b errors). The stack now
  starts at Metal2.
- One TopMetal2 pad over a whole bank (48 by 61 um) needs slits (Slt.c). Each
  bank's fields now carry their own TopMetal2, joined by an 8 um bar.
- A field 0.9 um tall gets TopMetal2 1.9 um wide, under TM2.a and TM2.b.
- Magic cuts TopVia2 in squares of 0.9 um, 1.06 um apart and 0.5 um inside
  the field, so a field under 1.9 um tall gets none. The termination's pad was
  then an island, and LVS found VSS_T empty. A field along bit 1's bottom MIM
  had the same fault without any check failing, because its TopMetal1 still
  joined the plane: it could not rise, yet the return estimate counted it.
  We removed it. Every field is now at least 1.9 um tall, and the estimate
  takes each field's rise through TopVia1 over its footprint and through the
  TopVia2 array that Magic cuts. The C1 and C2 returns went from 9.9 to
  12.1 pH.

The termination's return on the C2 plane
----------------------------------------

The first redraw grounded the four termination rppd and the fixed MIM on a
Metal5 bar 0.9 um wide that joined the C2 plane up to 38 um from the farthest
rppd, about 23 to 30 pH in series with the termination alone, neither
estimated nor carried. In a schematic trial at tt, 23 pH there moved the best
code by one C2 LSB (165 to 181). The termination now has its own net, VSS_T,
on a bar 4 to 5 um wide with its own field beside the TERM strip, estimated at
15.2 pH and carried. Giving that field the whole slot beside bit 7's switch
raised the C2 return from 9.9 to 17.2 pH, so the slot holds two fields, the
C2 plane's and the termination's.

The model's isolation against the transistors'
----------------------------------------------

With the returns carried, the model bench's isolation at its own best code at
tt read 37.1 dB against 44.8 dB on transistors at that code (extracted core,
returns at 9.9 pH), where the review had found 2.7 dB of difference before.
The model's bank sums each bit's fitted step and carries no return. A trial
with the returns in the Verilog-A bank, fitted from ``core_bank``'s return-free
figures, left 6.4 dB, so the returns are not the main cause. The difference is
about 0.12 of a C1 LSB in r, so the model's balance agrees to about a tenth of
an LSB, which is where isolation near 40 dB is decided. The cause is open, and
the records that rest on the model's balance network say so.

A code change under drive outlasts signoff's time-out
-----------------------------------------------------

The first code-change runs under the rated TX drive (``benches/code_change.sp``,
schematic) toggled an MSB with windows of 300 and 400 ns, and signoff stopped
three of four at its 30-minute limit. A driven transient of the core at 28 GHz
steps costs about 2.7 CPU seconds a nanosecond, with about three Newton
iterations a step and a quarter of the steps rejected, so the whole 4.7 us
turn-off of an MSB would take about four hours a run. The bench now has
``minutes = 60`` and windows of 250 ns, which hold the gate's swing and the
charging of the bottom MIMs but not the off-level rail's recovery, and the
record says so.

The LNA's gain budget on the schematic
--------------------------------------

The plan asks at least 14 dB of power gain from the LNA's input to OUT at
85 C. With the schematics' wire loads taken out and the drawn routes carried,
the amplifier run of the model bench's deck (``benches/model_amplifier.sp``)
at ss_hot gave 13.56 dB on the schematics of lna and buffer, and 15.07 dB
with both extracted. The 400 pH tank with its 200 ohm loads resonates well
above 28 GHz with the schematic's capacitance, so its gain at the carrier
rests on the capacitance at the collectors. The drawn collector, a Metal3
sheet up to its pin that runs under the MIM's Metal5 plate, adds about 11 fF a
side (``lna_gain``: 9.9 fF of load on the schematic, 20.9 fF extracted, at
tt), which brings the resonance down and raises the LNA's gain by 1.2 to
1.3 dB. We kept the tank and judge the budget on the extraction, where the
row ``lna_gain`` in ``signoff/lna.toml`` holds it.

Power-down operating point with the route inductors
---------------------------------------------------

When the LNA's and buffer's port routes went in as lumped inductors,
``rx_settle`` found no power-down operating point at tt: direct iteration,
gmin stepping, source stepping and ngspice's transient operating point all
failed, with the trouble at an LNA cascode. Replacing any one of the base,
collector or common-mode route inductors by a short let it converge, and so
did the old top level with the new schematics, so the circuit was not at
fault but the solver's path. In power-down the followers' emitters and the
outputs sit where junction leakage puts them, near 2.2 V, which makes the
Newton iteration fragile. ``option gmin=1e-10`` converged but moved OUTP to
2.07 V. ``rshunt``, larger step counts and nodesets on the LNA's nodes did
not help. ``rx_settle`` now falls back to ngspice's ``optran`` with the
supplies ramped over 100 ns of a 200 ns transient, which it uses only where
the three usual methods fail. Forced at ss_cold, where the usual operating
point converges, the fallback moved settling from 10.32 to 10.28 ns
(``signoff sim`` of ``rx_settle`` with blocks extracted, bias schematic).

The model's negative output capacitance
---------------------------------------

With the buffer extracted, the amplifier's output admittance at 28 GHz is
inductive, and the model's shunt fit gave c_out of -7.8 fF at tt and -10.1 fF
at ss_hot. Two halves of -20 fF against the load's 20 fF left OUTP with no net
capacitance, and the model's transient stopped at ss_hot with "timestep too
small" at OUTP. An inductive output is now fitted as r_out in series with
l_out (``arlet/fit.py``), which matches the same admittance at the carrier and
keeps every node's capacitance positive.
