===================
COTAP design notes
===================

1 Design failures
=================

Each failure below was met while the first cut was built. The cause and the
fix are given for each.

1.1 Pump bench without an operating point
-----------------------------------------

The first pump bench started with every phase low, so top, bot, sec and pad
had no DC path. gmin and source stepping failed and ngspice fell back to a
transient operating point. The clock of every bench now starts high, so p1
and p1d hold every node of the converter at the operating point.

1.2 Dead time below 5 ns
------------------------

The first clock generator had two plain inverters in each feedback path of
the NOR pair and left 4.8 ns of dead time at tt. Each feedback path now holds
a pair of inverters with 10 um channels between two small inverters, which
gives 14 to 16 ns at every corner.

1.3 First Newton step of the operating point
--------------------------------------------

With the kit's OSDI models the first Newton step of the operating point
returned NaN on the clock generator, and whether it did changed with small
edits of the netlist. The option noopiter starts directly from gmin stepping
and converged at every corner in both clock states, so every run carries it.

1.4 Time step too small on vr
-----------------------------

The whole-circuit run stopped at an edge of p2 (or at the rising clk edge)
with 'timestep too small, trouble with node vr', at a different edge for
each change of options. A vr wire estimate and gmin of 1e-11 S were first
added, without a cause, and are gone: gmin is at its default, and the 20 fF
on vr stays as the estimate of the routing from the pin to the pump, for
which it was sized. Once the pad cell was on pad every run stopped, at the
kit's antenna diode model (1.10). With the drawn pump, the stop was met
again at trtol 1 (1.20): top_b at tt stopped 85 ns after the clk edge while
the strobe tap regenerated, and Newton failed at every step down to
2.5e-20 s, with vr still at 1.5000 V. The same run finished with the pad
cell replaced by a 1 Ohm wire, with vr driven without its 1 kOhm, with the
vr estimate removed or raised to 2 pF, at reltol 1e-5, at vntol 1e-5 and
with trapezoidal integration, each change on its own. So the stop is not
made by an element on vr: it comes at a regenerative edge (the NOR pair at
the p2 edges, the comparator at the rising clk edge, the strobe tap), where
Newton does not converge at reltol 1e-4, and vr is only the node that
ngspice names. Which part of the models makes Newton fail there was not
found. Every whole-circuit run is now at reltol 1e-5 (1.20), and the Cp
sweep of `make sweep` is the test: it ran to its end at every point in
both ranges at every corner (section 5).

1.5 Clock generator bench run time
----------------------------------

A time step of 0.5 ns in the tran line also capped the largest step, and the
clock generator bench took 144 CPU seconds. A step of 10 ns gives the same
figures in 11 s.

1.6 Kickback of the comparator
------------------------------

With a strong tail the comparator stepped inn by 8 mV at tt and 12 mV at
fast_hot. A weak tail (0.5 um by 2 um) spreads the input charge over the
decision, which brings the step to 3.6 mV at worst while the decision still
resolves in about 5 ns.

1.7 Systematic offset from the output load
------------------------------------------

The level-down hung directly on a NOR SR latch loaded latp and latn
unequally and gave a systematic offset of 6.5 mV. Buffers on both latch
nodes, a NAND SR latch and an output inverter with a matching dummy bring it
to 0.25 mV without mismatch.

1.8 Time step too small in the offset bench
-------------------------------------------

At reltol 1e-4, 6 of 90 mismatch samples stopped with 'timestep too small' on
inn near the start of regeneration and gave a wrong result. The offset bench
sets reltol 1e-5 in its own option line, which gave no failure in 90 samples
and results within 0.2 mV of the runs that passed at 1e-4. At reltol 1e-3 the
offset moved by up to 75 mV, so the tolerance must not be eased.

1.9 Output latch undefined at the start
---------------------------------------

The operating point leaves the SR latch balanced, and an initial condition on
dec can't reach it through the output inverter. Every run of the offset
bench first takes a decision at vth + 0.2 V, so the latch holds a defined
state when the input under test is judged. Presetting the other state moves
the result by at most 0.3 mV.

1.10 Antenna diode model stops the run
--------------------------------------

With the kit's pad cell (sg13g2_IOPadAnalog) on pad, power_b stopped at the
first share phase with 'timestep too small' at tt. Removing parts of the pad
cell one at a time pointed at the dantenna of its secondary protection, and a
deck of five elements (a pulse through 1 kOhm into 1 pF with one dantenna)
stops the same way. The dantenna area model has a soft breakdown (bv 11.64 V,
ibv 0.35 uA, nbv 48.9) from which ngspice derives a breakdown knee below
zero, so the breakdown branch starts right where the forward branch ends, at
3 n Vt of reverse bias (78 mV at 27 C), and the current steps there from
0.2 pA to 37 pA. The 0.7 us transit time turns the step into a step of stored
charge, which no time step resolves. Its 219 kOhm um2 series resistance also
leaves a nearly bare inner node, on which a sweep run at slow_cold later
stopped at the comparator's own antenna diode, 1.25 V reverse biased.

Every bench that holds the diode now sets tt and rs of the darea and dperim
models to zero with altermod before the run. Both act only in forward
conduction, which the kit states it does not model and which these diodes
never see in operation, while the reverse current and the junction
capacitance stay as the kit has them. The five-element deck and all 48 runs
of `make sweep` finish with the change.

1.11 Level shifters with the logic supply off
---------------------------------------------

With vdd up and vddd at 0 V, both pull-downs of each level shifter are off
and the PMOS loads leave nodea and nodeb floating high. The output inverters
then sat near mid-rail and drew 19 uA at tt. A long-channel keeper (0.3 um by
2 um) now pulls nodea down while nodeb is high, so the shifter settles with
out high. The IP then idles in precharge, with clk_hv high and range A
selected. The keeper is off whenever inb pulls nodeb down, so it draws no
current in operation. The vddd_off bench gives 0.1 nA at tt and at most
6 nA at any corner or crossing.

1.12 Output latch balanced at the operating point
-------------------------------------------------

The first vddd_off bench held vdd at its value from the operating point. At
fast_hot the comparator's SR latch stayed at its balanced point, dec sat at
3.1 V and vdd drew 383 uA, since no strobe comes while vddd is off. A real
latch leaves that point at once, and a vdd ramp of 2 us from 0 V resolves it
in the simulation too. The bench powers vdd up with that ramp.

1.13 Comparator reset inside the share phase
--------------------------------------------

The strobe was cleared by the delayed p2, so the comparator reset about
10 ns into the share phase and its input pair and tail put their charge on
the node being shared. The strobe then became the NOR of clkb and the
delayed p1d, which rose with clk and fell about 28 ns after p1 closed S1.
That held the comparator in evaluation for some 180 ns, through the opening
of p2 and the move of top from Vx to VR, and whole-circuit runs then lost
decisions in the held StrongARM (1.20). The strobe is now a pulse from the
rising clk edge until the hold-off ramp has fallen by one pmos threshold
(62 to 94 ns at the three corners, clockgen bench), and the comparator
waits in reset, its decision held by the SR latch, for 59 to 88 ns before
p2 opens. Its reset charge lands on the shared node after the decision has
been taken, and in the precharge that follows S1, S2 and S5 drive top, bot
and pad to VR, 0 and 0, so none of it stays in the next sample. The tap is
a clocked inverter on the ramp with a feedback pair, so no crossbar current
flows while the ramp is at mid-rail; the clock generator draws 17 nW more
at tt than with the p1d strobe (0.328 against 0.311 uW, clockgen bench).
Rows strobe_width (at least 30 ns, three resolve times at slow_cold) and
reset_before_p2 (at least 20 ns) hold the timing.

1.14 Pad cell on the electrode
------------------------------

The electrode pin hangs on the kit's analog pad cell, whose clamps and diodes
add about 0.27 pF at 0 V and 0.2 pF near 1.4 V. The IP takes the pad from
the cell's core side (padres) and the panel joins at the bond pad. A 0.24 pF
MIM beside the fixed section of the bank compensates the charge that the pad
cell and the switch junctions on pad take in the share phase, since
Vx = 2 VR (C + Cc) / (C + Cc + Cp + Cpad) stays at VR untouched when Cc
equals Cpad. Without the pad cell the compensation alone puts
untouched_error_b at +9.2% at slow_cold, so the two go together.

1.15 Magic writes the path into the cell name
---------------------------------------------

The first bank script saved the cell with a path, and Magic renamed the top
cell to that path, so the GDS top cell no longer matched the schematic. Each
layout script now writes only the GDS, from a cell named as the schematic.

1.16 Antenna deck report path
-----------------------------

The kit's antenna deck reads a relative report path from the folder of the
GDS, fails to write the report there and still exits with 0. It is run with
an absolute report path, and the report is checked to exist.

1.17 Long parallel wiring in the comparator
-------------------------------------------

In the first comparator floorplan every link sat at the right edge, so every
track ran the width of the block. The extraction had 31 fF between latp and
latn and 17 fF between dinp and dinn, with unequal couplings to setb and
rstb, and the comparator resolved in 19 ns and called +50 mV touched. Each
link now sits near the middle of its net's terminals, the nmos devices sit
under their pmos partners and the two sides never share a track edge.
latn to latp fell to 4.2 fF, the resolve time to 8.8 ns and the offset mean
to 0.18 mV.

1.18 N-well around the hv n-tap
-------------------------------

The hv n-tap inside ThickGateOx needs 0.62 um of n-well around it (NW.e1),
and 0.6 um had been drawn. The margin is now 0.8 um.

1.19 Edges of the behavioural comparator
----------------------------------------

The first behavioural comparator of the tests switched its output within one
time step, so each measured delay was off by up to a time step (0.26 ns).
Its edge is now rounded with a 1 ns RC, and the expected delays include the
ln 2 ns that the RC adds.

1.20 Held decisions lost at reltol 1e-4
---------------------------------------

With the drawn pump, the kit's pad cell and the strobe of 1.13 held for
180 ns, top_b at tt and at slow_cold returned nine right decisions: a
touched Vx 150 to 210 mV below vth was resolved, set the SR latch, and
then, 141 to 144 ns after the clk edge, the StrongARM (tt) or the SR latch
itself (slow_cold, with both its inputs high) changed state within one
accepted time step of 1.4 to 1.7 ns, with no input to drive it. Both happen
while the hold-off ramp turns the clock generator over. No physical path
explains it (the supplies and the substrate are ideal in these runs), and
the same netlist keeps every decision at trtol 1, at reltol 1e-5 or with
trapezoidal integration, so the integrator accepted a step that crossed from
one state of a held latch to the other.

At trtol 1 and reltol 1e-4, top_b at tt then stopped with 'timestep too
small, trouble with node vr' (1.4) at 85 ns after the clk edge, as the
strobe tap regenerated. Newton failed there at every step down to 2.5e-20 s,
also with 60 iterations a step (itl4), while vr itself was still at 1.5000 V.

Every whole-circuit run (top, power, sweep, vddd_off and clockgen benches,
through the option line of signoff/cotap.toml) now runs at reltol 1e-5, as
the offset bench already did (1.8). With it the six top runs and the six
power runs keep every decision and finish with the strobe of 1.13, the kit's
antenna diode as in 1.10 and the drawn pump. The runs take about four times
as long (section 4).

1.21 Pad cell outside the pump's configuration
----------------------------------------------

signoff/cotap_pump.toml is of kind analog, and there signoff simulates every
sg13g2 cell from a layout and looks for it among the standard cells only, so
the kit's pad cell can't come in from its schematic as it does in
signoff/cotap.toml. Taking it from the kit's I/O GDS made signoff check and
extract the pad cell as a drawn cell of the block, and its extraction moved
the untouched error of range B at tt from +0.09% to -4.7%. pump_block, which
carries the pad cell on every pad pin, runs from benches/blocks/crossings.toml at
the three corners and at the crossings (section 3), and the row of the
pump's configuration comes from pump_charge, which has no pad cell.

1.22 Resolution of the charge-left measure
------------------------------------------

pump_charge finds the charge left on the shared node from a straight line
through two runs 0.1 V apart in VR, which magnifies an error in Vx about 15
times. Around ideal switches at reltol 1e-5 a known 12 fC in range A came
out 2.2% off, on a 20 pF node. The tests put 30 fC on range A and hold 2%,
and in range B on 5 pF the same error is about 1 fC against the 35 fC of the
budget. The figure counts only the charge that does not scale with VR, since
a part that scales with VR acts as a capacitance and shows in the Vx error.

1.23 Model Vx frozen after a range change
-----------------------------------------

The first model computed Vx in a function that read the selected bank from
module variables, and a continuous assignment evaluates such a function
again only when one of its arguments changes. After a range change with
the electrode unchanged Vx kept the old range's value (1.478 V in range B
on a 10 pF electrode, where 0.61 V is right), and 28 checks of the logic
bench failed. Every input of the function is now an argument.

1.24 Decision racing the range latch in the model
-------------------------------------------------

The model's range latch opens at the rising clk edge, which is also the
edge of the decision. With a range change in the share phase, the decision
then depended on which of the two processes Icarus ran first. In the
circuit the latch opens with p1, after the comparator has decided. The
model now holds the bank of the share from the falling edge, so the
decision always uses the capacitor that the share used, and the logic bench
checks that decision as well.

1.25 Whole-circuit run time with the routed debounce
----------------------------------------------------

With the routed debounce in the top cell every whole-circuit run carries 25
more standard cells, about as many transistors again as the analog core,
and the flip-flops switch at every clock edge. The number of time points
stayed the same (36392 in top_range against about 35800 in top_a before),
but each point costs about three times as much. top_a at tt took 522 s and
top_range 420 s, and power_a 147 s (`signoff sim`, five runs at once on the
8 cores), against budgets of 300 s and 120 s. The budgets of the plan are
not met, and no mend was tried. The time step is left as it is, because the
stops of 1.4 moved with every change of the numerics. The whole sign-off
run still ends inside the 30 minutes that CI aims at (section 4).

1.26 Power run stopped with the debounce held out of reset
----------------------------------------------------------

With the routed debounce in the top cell, power_b at tt stopped with
'timestep too small' at 4T + 84 ns, where the strobe falls, and ngspice named
an antenna diode of the pad cell whose two terminals both sit at ground. The
power benches held rst_n high from the start, so the debounce's registers
started from whatever the operating point gave them. The same run with rst_n
low until 0.4T, as in the top benches, finished (0.919 uW). As in 1.4, the
cause in the models was not found, and a small change of the circuit may
move such a stop rather than remove it. The power benches now reset the
debounce in the first precharge, as an integrator does at power-up. The
test is every power run at every corner and `make sweep`, whose 48 runs
finished.

1.27 Held registers lost and runs stopped by the step control
--------------------------------------------------------------

With a clock that is high for 0.4T and has 50 ns edges (range B, the
electrode joined as in top_b), the flag never rose in the whole circuit at
tt, where it must rise at the sample of 5.4T. A range B run with a fixed
3.9 pF electrode stopped at 6.0T with 'timestep too small, trouble with node
vr'. Both ran at the landed options (method=gear reltol=1e-5 noopiter).

The routed debounce alone shows the first failure in 90 s
(benches/blocks/debounce_hold.sp). Its registers count_0_ and count_1_ both
fell from 1.2 V to below 0.07 V within one accepted time step of 0.32 ns,
16.7 ns into the rising clk edge at 5T, with clk at 0.37 V. The leaf clock
inverters that clock both registers switch 11.7 ns later, so nothing drove
the registers when they changed state. The same deck with trtol=1 steps
through that edge in steps of 1 to 5 ps, keeps both states and sets the flag
at 5.401T. ngspice accepts a step once the truncation-error estimate of every
capacitive state is below trtol times its tolerance. For a state that holds
less charge than chgtol (1e-14 C, above the few fC of a standard cell's inner
node), that tolerance is set by chgtol and not by the node's own charge, and
trtol (7 by default) scales it further. Both cases passed with either of the
two changes that tighten only this test: trtol=1 (1.3 to 1.4 times the CPU
time) and chgtol=1e-16 (1.8 times). reltol alone did not help (1.20 and the
review runs at reltol 1e-4). Which state of the kit's OSDI models carries
the jump was not traced further.

Every run of signoff/cotap.toml now adds trtol=1 to its options. The cases
stay as reproducers in benches/top/reproducers.toml, each with a twin deck
that sets trtol back to 7 in its own option line, so they can be run at the
landed options after any change. runs/held_states.md records every run. The
first case is the bench top_duty, with rows duty_decisions, duty_touch and
duty_decisions_typical at every corner.

Both whole-circuit cases hang on one sequence of time steps. After the pad
cell's wiring (1.28), the drawn clock generator and level shifters and the
200 ns tran step (1.32) came in, both ran right at trtol=7 too (duty_landed
set the flag at 5.4T, threshold_b_landed finished with Vx at 1.232 V), so
they no longer show the failure on the present netlist. The debounce alone,
whose netlist none of these changes touch, still loses both registers at
trtol=7 (runs/held_states.md).

1.28 Pad cell without its pad metal
-----------------------------------

The kit's schematic of sg13g2_IOPadAnalog holds its ESD devices only, and
its bondpad model is empty. A flat Magic extraction of the cell's layout
(`make padcell`, layout/padcell.tcl) puts 421 fF of pad metal and wiring on
the bond-pad net (300 fF to vss with the clamps' gates and guard rings,
101 fF to iovdd, 20 fF to vdd) and 10 fF on padres. benches/top/padcell.tcl
writes these as the subcircuit padcell_wiring, which every whole-circuit,
power and model bench and pump_block hang beside the kit's cell. A missing
or unreadable extraction stops the build. The compensation MIM beside the
fixed section of the bank grew from 12.6 um to 21.1 um (0.240 pF to
0.671 pF), so C less the electrode again matches what the pad side takes in
the share phase. The bank's rows in signoff/cotap_capbank.toml follow the
new nominal values with the same rule as before (the cap corners' 10% and
2% for wiring).

1.29 Clock generator bench at reltol 1e-4
-----------------------------------------

benches/blocks/clockgen_block.sp carried its own option line with reltol
1e-4, which ngspice applied after the configuration's, so the clockgen rows
of signoff/cotap.toml ran at reltol 1e-4 and not at the 1e-5 that 1.20 gives
for every whole-circuit run. The line is gone and the deck runs at the
configuration's options. Its tests keep a line of their own for the
behavioural stand-in, which needs only gear and noopiter.

1.30 Gate contacts of narrow kit devices
----------------------------------------

At the widths of the clock generator and the level shifters (0.3 um and
0.5 um), the kit's MOS generators put the gate contact 0.16 um from the
drain and source contacts, which fails M1.b, M2.b and V1.b. The clock
generator draws every device with gate_to_polycont 0.3. The level shifters'
two narrow lv nmos are drawn without the generator's contact and get their
own poly contact 0.45 um below the diffusion.

1.31 Pad wiring named as a kit cell
-----------------------------------

The first pad wiring subcircuit was named sg13g2_IOPadAnalog_wiring, and
signoff took every name with the kit's prefix for a kit cell and looked for
its schematic, so every whole-circuit run gave no figure. The subcircuit is
now padcell_wiring.

1.32 Run time at trtol 1
------------------------

With trtol=1 (1.27) top_a took about 1200 s at tt with eight runs at once
on the 8 cores, and a whole `signoff run signoff/cotap.toml` grew past the
30 minutes that CI aims at. Runs of 3.3 periods on the same machine put
trtol=1 at 1.4 times the CPU time of trtol=7, while the drawn clock
generator and level shifters and the pad cell's wiring cost nothing
measurable (234 s on the landed netlist, 239 s on the new one at trtol=7,
331 s at trtol=1). The same runs took about 1.9 times as long per period as
the landed sign-off run had measured on its machine. In top_a, 17,858 of
the 55,913 accepted steps were held at the 20 ns that the tran line sets as
the largest step, all in the quiet parts of the phases, and the other
38,053 fell in the first 300 ns after each clk edge, where the bank
recharges through S1 and shares through the panel. Every whole-circuit deck
now gives 200 ns in its tran line, so the quiet phases take fewer steps and
the edges stay under the truncation-error control. The tolerances are
unchanged.

1.33 CI's CPU time with the routed debounce in every bench
----------------------------------------------------------

The CI run of commit da83d14 took 107 CPU minutes on one machine and that of
commit c8fd499 232 CPU minutes on another, so CI on a machine of 2 slower
cores would pass its 120 minutes. About 95% of it is signoff/cotap.toml,
and the routed debounce's 25 standard cells are about 63% of every
whole-circuit time point (1.25). The whole-circuit benches are now
mixed-level. The top netlist is split into the analog core
(spice/cotap_core.spice) and the top cell (spice/cotap.spice, core and
routed debounce). The RTL view (benches/top/cotap_cosim.spice) puts the
core beside the debounce's RTL in Icarus through ngspice's d_cosim, behind
the kit's buffers that the flow placed on the debounce's pins, so raw,
clk, range_a and rst_n see the same input cells. The benches whose question
is analog run the RTL view (top_a, top_b, top_range, top_vr, the model's
whole-circuit runs, the sweep, the datasheet's runs and the crossings), and
those whose question is the routed registers keep the routed netlist
(top_duty, the power benches, vddd_off and debounce_block). top_a at tt
gives the same decisions, Vx to 0.1 mV, lowest top and flag on both views
(section 4).

The image is compiled from the RTL and not from the flow's gate netlist
with the kit's cell models. The RTL builds in under a second with no flow
run, so `make sweep` and `make datasheet` do not wait for the flow, and the
routed netlist is judged on transistors at every corner by top_duty and by
debounce_block, which now holds its set, clear and restart after a range
change with 5 ns and 50 ns clock edges as rows of signoff/cotap.toml.

The offset bench took 17 CPU s a sample. Its judged decision is latched
some 20 ns after the strobe at 320 ns, yet each of its 13 runs went on to
600 ns in steps of at most 1 ns. Each run now ends at 400 ns with steps of
at most 5 ns, and the window is 100 mV wide, which takes 12 runs to reach
0.1 mV. The 30 samples at tt gave the same offset to the last digit as
before (signoff sim at tt on both, section 4), at 11 CPU s a sample. The
pad-wire fault aimed at model_vx_agreement, which signoff reruns at every
corner of the row, so it aims at model_vx_agreement_typical now, the same
figure at tt.

1.34 The debounce in d_cosim
----------------------------

Four hazards of the RTL view were met, and each is handled as given here.
An input bridge with a band between in_low and in_high hands Icarus X, and
Verilog counts 1 to X and X to 0 as two falling edges, so every falling
clk edge clocked the count twice. Each bridge has one threshold at half
vddd. A reset held low from the operating point reaches Icarus as no edge,
so the registers stayed unknown. rst_n in every whole-circuit bench starts
high and pulses low from 20 ns to 0.4T, the routed benches included. With
no image at the path of sim_args, ngspice printed that it could not open
the file and ran on with touch held low, exiting with 0, and in another run
of the same deck it hung with no CPU time. signoff fails a bench whose
image is missing before it runs it, the model bench checks the image before
its runs, and tests/cosim.test fails a missing image without starting
ngspice. ngspice lowers the
case of that path, so both signoff and the model bench link the image into
the run folder under a lower-case name.

1.35 Power figure moved between identical runs
----------------------------------------------

power_a at tt gave 2.68934 uW in the CI runs of commits da83d14, 5657b8a
and 56c2fc9 and 2.68444 uW in that of commit eac3134, on the same decks and
netlists. The two runs differ only in the order of the lines of the pad
wiring subcircuit, which `make padcell` writes in the order of Magic's
extraction, and that order differs from build to build. The vdd energy of
the two runs differs by 0.5 pJ at the rising clk edge at T and nowhere
else: the first strobe resolves latches that the operating point left
undefined (1.9), and how they resolve follows the numerical path. That edge
lies inside the window of the power figure (periods 2 to 4), so the figure
carries about 0.2% of run-to-run spread, against the 4.5 uW limit. The
window and the pad wiring's order were left as they are, and the spread is
stated here.

1.36 Clock tree of the small debounce block
--------------------------------------------

On its own 40 um grid the stock flow built the debounce's clock tree from
buf_1 cells, where the 150 um route had used buf_4. debounce_block at
slow_cold then stopped with 'timestep too small, trouble with node clk' at
the falling clk edge of 1.5T with 50 ns clock edges, while the run with
5 ns edges and every run at tt and fast_hot finished. The same deck with
the routed netlist's root buffer typed as buf_4 finished both runs at
slow_cold with the flag right. The flow now gets CTS_BUF_LIST =
sg13g2_buf_4, so the tree is built of buf_4 as before, and the RTL view's
clk input cell follows it. Why Newton fails at the buf_1 input was not
found. The flow's slacks stayed within 0.03 ns (setup 94.53 ns, hold 0.173 ns).

1.37 Via stacks beside the pump's pins
--------------------------------------

The first core placed its via stacks on the pump's sec, pad and vss pins at
points taken from the bounding boxes of the merged Metal2, and LVS split
sec and pad from their switches. The pump's source and drain wires are
0.225 um lines joined by a bar at the label, so a merged box holds open
ground between them, and the Metal2 pads of those stacks stood alone below
the minimum area. Each stack now lands on a line of its own pin, chosen
from the pump's unmerged shapes, and every pad of Metal2 to Metal4 between
two cuts is 0.4 um square for the minimum area of 0.144 um2.

1.38 The macro placed by the debounce's extent
----------------------------------------------

The first top script read the extent of cotap_core after loading the
debounce's GDS, so it took the debounce's drawn extent for the core's,
shifted the core up by 0.58 um and ran the debounce's pin wires west
across the debounce. The flat extraction of that macro for LVS merged the
debounce's supply rails, and Magic's ext2spice ran for 12 minutes until the
run was stopped. The script now reads the core's extent right after writing
cotap_core, and the macro's DRC, LVS and LEF pass in 10 s.

1.39 Nets of the macro that no device touches
---------------------------------------------

macro_b at slow_cold stopped with 'timestep too small, trouble with node
vr' at the rising clk edge of 4T, after the debounce's clock tree went back
to buf_4 (1.36); with a tran step of 100 ns it stopped at 3T. The flat
extraction of the whole macro holds 144 nets that only coupling capacitors
join to the rest, all inside the debounce's block, and the cotap.toml
benches, which take the debounce as its routed netlist of cells, have none.
With rshunt=1e12, 1 TOhm from every node to ground, the run finished with
five right decisions and the flag in 175 CPU s, and at tt and fast_hot the
decisions and the flag stayed right. chgtol=1e-15 (toolkit notes) also let
it finish, in 296 CPU s. The option is in signoff/cotap_macro.toml alone,
where it draws at most 3.6 pA from a node at vdd.

2 Accuracy budget
=================

The table below splits the untouched Vx error of range B, the worst range,
with the pad cell and its extracted wiring in place. The budget column comes
from the plan. The measured column comes from top_b and pump_charge in the
CI run of commit 750b7c4 (extracted blocks, and for pump_charge the
extracted pump with the schematic bank and comparator). The leakage line
comes from the earlier netlist with the 0.24 pF compensation and was not
run again.

.. list-table::
   :header-rows: 1

   * - Contribution
     - Budget
     - Basis
     - Measured
   * - MIM density, cap corners wcs and bcs
     - 5.3%
     - Vx = 3 x 0.9/1.9 = 1.421 V at bcs
     - with all below, -5.03% at fast_hot and +4.56% at slow_cold (top_b)
   * - pad cell, its wiring and pad junctions, less the 0.671 pF compensation
     - 0.5%
     - pad cell 0.2 to 0.27 pF over the swing and 0.43 pF of wiring, 25 fF left against 5 pF
     - -0.06% at tt (top_b)
   * - charge injection, feedthrough and comparator reset
     - 0.5%
     - 35 fC on the shared node, reset after the decision
     - 0.52 to 0.71 fC over the corners (pump_charge)
   * - settling and leakage
     - 0.2%
     - 20 time constants a phase, pad cell leakage at 85 C
     - 0.23% at fast_hot from the pad cell's diodes
   * - margin
     - 1.5%
     -
     - 2.97% left at fast_hot

The leakage figure is the difference between top_b at fast_hot as committed
(-5.02%) and the same run with the breakdown branch of the kit's antenna
diode models moved out of range (bv of darea and dperim at 1000 V by
altermod, -4.79%), a run made outside the committed benches. The kit fits
the diodes' reverse current with that branch, so the committed benches keep
it.

3 Crossings
===========

Each block's shortest bench was run once through benches/blocks/crossings.toml,
outside CI, at the crossings of the specification's ranges. slow_cold is ss
at 3.0 V and -40 C with wcs passives. fast_hot_low is ff at 3.0 V and 85 C
with bcs passives. slow_bcs is ss at -40 C with bcs passives, and fast_wcs is
ff at 85 C with wcs passives, each at 3.0 V (low) and 3.6 V (high). The
pump, the bank and the comparator are extracted, and the clock generator,
the level shifters and the pad cell are schematic. Every run finished, and
every figure below meets its row. pump_block has no row of its own, and its
untouched errors stay inside the 8% of the whole-circuit rows. The table
below gives the results.

.. list-table::
   :header-rows: 1

   * - Corner
     - strobe width, reset before p2 (clockgen)
     - vdd with vddd off (vddd_off)
     - bank A, B (capbank_block)
     - resolve at 50 mV (resolve)
     - kickback (comparator_block)
     - untouched error A, B (pump_block)
   * - slow_cold
     - 94, 59 ns
     - 0.03 nA
     - 11.35, 3.04 pF
     - 9.72 ns
     - 1.4 mV
     - +5.00, +4.72%
   * - fast_hot_low
     - 86, 94 ns
     - 3.5 nA
     - 9.32, 2.50 pF
     - 10.85 ns
     - 1.6 mV
     - -4.80, -4.99%
   * - slow_bcs_low
     - 83, 51 ns
     - 0.03 nA
     - 9.32, 2.50 pF
     - 9.72 ns
     - 1.5 mV
     - -4.83, -5.04%
   * - slow_bcs_high
     - 64, 47 ns
     - 0.04 nA
     - 9.32, 2.50 pF
     - 7.09 ns
     - 2.8 mV
     - -4.80, -4.93%
   * - fast_wcs_low
     - 85, 120 ns
     - 3.5 nA
     - 11.36, 3.04 pF
     - 10.85 ns
     - 1.5 mV
     - +5.03, +4.74%
   * - fast_wcs_high
     - 73, 98 ns
     - 5.6 nA
     - 11.36, 3.04 pF
     - 8.34 ns
     - 2.7 mV
     - +5.06, +4.88%

top_range, the shortest whole-circuit bench that judges the routed debounce
(11.8 periods), was run at the same six crossings, which hold vddd at
1.08 V (low) and 1.32 V (high). At every crossing all eleven decisions were
right and the flag rose at the 6.5T sample and fell at the 11.5T sample
(raw_right 11, touch_right 4), so the range changes in mid precharge and mid
share reach the decisions and the flag as designed. Every run finished.

The vddd_off runs at the three slow crossings printed their current, but
signoff held the figure as not measured, since a value of 4e-5 uA looked to
it like a missing unit prefix. The bench now lists the figure in as_printed.

The runs above were made on the netlist before the drawn clock generator and
level shifters and the pad cell's wiring, and were not made again. The
supplies were then also run apart, on the netlist of commit 750b7c4 with
every block but the debounce extracted. slow_cold_split is ss at -40 C with
vdd at 3.6 V and vddd at 1.08 V, the level-up's weakest case, with wcs
passives. fast_hot_split is ff at 85 C with vdd at 3.0 V and vddd at 1.32 V,
with bcs passives, and slow_hot is ss at 85 C with vdd at 3.0 V and vddd at
1.08 V, with wcs passives. Every run finished and every figure meets its
row. The table below gives the results of `make crossings` for these three.

.. list-table::
   :header-rows: 1

   * - Corner
     - dead time rise, fall (clockgen)
     - strobe width, reset before p2 (clockgen)
     - resolve at 50 mV (resolve)
     - vdd with vddd off (vddd_off)
     - decisions, flag checks (top_range)
   * - slow_cold_split
     - 22.9, 21.7 ns
     - 90, 70 ns
     - 7.09 ns
     - 0.04 nA
     - 11, 4
   * - fast_hot_split
     - 36.1, 34.2 ns
     - 114, 117 ns
     - 10.85 ns
     - 3.5 nA
     - 11, 4
   * - slow_hot
     - 42.6, 40.5 ns
     - 168, 141 ns
     - 13.28 ns
     - 0.35 nA
     - 11, 4

No case failed or stopped, so none is kept as a row of signoff/cotap.toml.

With the mixed-level benches (commit 5657b8a), debounce_block and top_range
were run again at all nine crossings through the loop of `make crossings`.
debounce_block, the routed debounce alone, passed every check of set,
restart and clear with 5 ns and 50 ns clock edges at each of them
(set_checks 2, clear_checks 2, restart_checks 3). top_range, now with the
debounce's RTL, gave 11 right decisions and 4 flag checks at each of them.
The other benches were not run again.

4 Run times
===========

The whole-circuit benches run on the extracted core cotap_core (section 9),
at reltol 1e-5 and trtol 1 with a 200 ns tran step (1.20, 1.27, 1.32),
with the debounce in the view that section 2 of the README gives for each
bench (1.33). The table below gives the CPU time (user and system) of
`signoff sim signoff/cotap.toml BENCH --corner tt` under /usr/bin/time in
three trees: a clone of commit da83d14 after its CI run, the working tree
of the mixed-level benches with the decks and netlists of commit 5657b8a,
and the working tree of commit f3f4f2b with the drawn core, each on one
8-core machine with up to eight such runs at once, each on one ngspice
thread. The budget is that of the plan for one corner. debounce_block of
da83d14 ran from `make flow` alone (7 periods, 5 ns edges, tt, through
benches/blocks/debounce.toml); it now runs 12 periods with both clock edges
at every corner. The offset bench's figure is for its 30 samples, and
macro_b is the bench of signoff/cotap_macro.toml.

.. list-table::
   :header-rows: 1

   * - Bench
     - Debounce
     - da83d14
     - 5657b8a
     - Drawn core
     - Budget
   * - top_a
     - RTL in Icarus
     - 360 s
     - 164 s
     - 163 s
     - 180 s
   * - top_b
     - RTL in Icarus
     - 361 s
     - 158 s
     - 173 s
     - 180 s
   * - top_range
     - RTL in Icarus
     - 353 s
     - 151 s
     - 167 s
     - 180 s
   * - top_vr
     - RTL in Icarus
     - 103 s
     - 45 s
     - 48 s
     -
   * - model
     - RTL in Icarus
     - 155 s
     - 91 s
     - 92 s
     - 120 s
   * - top_duty
     - routed
     - 176 s
     - 170 s
     - 171 s
     - 240 s
   * - power_a
     - routed
     - 130 s
     - 119 s
     - 133 s
     - 150 s
   * - power_b
     - routed
     - 121 s
     - 125 s
     - 152 s
     - 150 s
   * - vddd_off
     - routed
     - 28 s
     - 29 s
     - 15 s
     -
   * - debounce_block, both clock edges
     - routed, alone
     - 31 s (5 ns edges)
     - 79 s
     - 86 s
     - 60 s
   * - clockgen
     -
     - 29 s
     - 29 s
     - 36 s
     -
   * - offset, 30 samples
     -
     - 497 s
     - 328 s
     - 348 s
     - 450 s
   * - rules
     -
     - 1.9 s
     - 1.9 s
     - 71 s
     -
   * - macro_b, whole macro extracted
     - routed, extracted
     -
     -
     - 169 s
     -

The drawn core costs little in the benches of the RTL view, since its
routes add a few fF to nets that the blocks' extractions already carried.
The runs of the drawn core shared the machine with the datasheet's runs, so
their figures carry a few percent of contention. power_b is over its budget
by 2 s. The rules bench reads the macro's GDS now, and the rule script took
64 s on that GDS alone.
macro_b simulates the whole macro flat, with the debounce's 258 transistors
and the coupling capacitors of the whole macro, at about the cost of
top_duty.

top_a gives the same figures on both views at tt: ten right decisions,
0.47636 V of separation, +0.2831% untouched error, 0.67787 V lowest top
and the flag at 5.5T and 11.5T. The model bench gives the same parameters
and the same largest error (0.1527%). debounce_block is over its budget,
since each of its two runs costs 40 s or more; it is kept at 12 periods so
that set, restart and clear each have their own samples.

The whole .ci/run was timed with /usr/bin/time -v on a clean clone beside
a read-only copy of shared/ with an empty HOME, alone on the same 8-core
machine, first for commit da83d14 and then for the mixed-level benches
(commits 5657b8a, 56c2fc9 and eac3134, which differ in the tests of the
RTL view and of the debounce bench and in documents). The drawn macro was
timed the same way (commit dc14e9e, whose macro bench stopped at slow_cold,
1.39, and commit 20693f5), and da83d14 once more right after it. The table
below gives the runs.

.. list-table::
   :header-rows: 1

   * - Commit
     - CPU time (user and system)
     - Elapsed
     - Result
   * - da83d14
     - 6672 s (111.2 minutes)
     - 21.5 minutes
     - 359 passed, 0 failed
   * - 5657b8a
     - 3909 s (65.2 minutes)
     - 28.3 minutes, of which about 15.5 minutes were one test run that
       hung with no CPU time (1.34)
     - 381 passed, 0 failed
   * - 56c2fc9
     - 3991 s (66.5 minutes)
     - 13.5 minutes
     - 381 passed, 0 failed
   * - eac3134
     - 3909 s (65.2 minutes)
     - 13.1 minutes
     - 382 passed, 0 failed
   * - dc14e9e
     - 4778 s (79.6 minutes)
     - 17.2 minutes
     - 384 passed, 1 failed (signoff/cotap_macro.toml)
   * - 20693f5
     - 4474 s (74.6 minutes)
     - 16.6 minutes
     - 385 passed, 0 failed
   * - da83d14, again
     - 6580 s (109.7 minutes)
     - 20.8 minutes
     - 359 passed, 0 failed

The ratio is 0.586 for commit 5657b8a, 0.598 for 56c2fc9 and 0.586 for
eac3134, against the budget of 0.65. With the drawn macro it is 0.680 for
commit 20693f5 against the rerun of da83d14 (0.671 against the first),
within the budget of 0.75. The macro's configuration took 505 CPU s in a
run of its own at its three corners while working, and the rules bench
takes 64 s more on the macro's GDS. At the CPU time of the slower machine
that ran commit c8fd499 (232 CPU minutes, about 2.1 times this one), a
ratio of 0.680 gives about 158 CPU minutes, which 2 cores finish in about
79 minutes, within CI's 120 minutes.

5 Electrode sweep
=================

`make sweep` runs the whole circuit at eight electrode values in each range,
0.5 C to 3 C through the 1 kOhm panel resistor, at every corner. Each run
takes 3.3 periods, and Vx and raw are read at the decision of 3T. On a
clean clone of commit 750b7c4, with trtol=1, the pad cell's wiring and the
drawn clock generator and level shifters, all 48 runs finished (1673 s on
the 8 cores). With the debounce's RTL (commit 5657b8a) all 48 runs
finished in 264 s on the same 8 cores (1932 CPU s) and gave the same
thresholds. On commit 190e891, with the drawn core extracted, all 48 runs
finished (`make datasheet`) and gave the thresholds below, 0.01 to 0.08 pF
under the earlier ones. The touch threshold below is the electrode capacitance at
which Vx crosses VTH, interpolated between the two points around it, where
the decision must flip as well. With the pad capacitance P compensated on
top, Vx equals VTH at Cp = 1.4 C + 0.4 P, which is 14.27 pF and 3.77 pF.
An earlier text gave 1.5 C here, which was wrong.

.. list-table::
   :header-rows: 1

   * - Range
     - tt
     - slow_cold
     - fast_hot
   * - A (C = 10 pF)
     - 14.37 pF
     - 15.93 pF
     - 12.88 pF
   * - B (C = 2.5 pF)
     - 3.77 pF
     - 4.25 pF
     - 3.36 pF

The spread follows the MIM corners, since VTH is a fixed voltage and Vx
scales with C against the electrode.

6 Antenna check
===============

The kit's KLayout antenna deck is not part of the sign-off DRC. It was run
once on the GDS of each drawn block from `make layout`, flat, on one thread
and with an absolute report path (1.16). It reported no violation on
cotap_pump, cotap_capbank or cotap_comparator, in any of its 31 rule
categories. With the link from inn to its antenna diode left out of a copy
of the comparator script, the same deck reported four Ant.b violations on
TopMetal1 and TopMetal2, so it sees the vth decoupling on the inn gates. The
deck sees each block alone, and the wiring of the level above to the gate
pins must be checked there.

The drawn clock generator, level-up and level-down were run through the
same deck the same way, and it reported no violation on any of them. The
rule script (LU.b and the spaces beside wide lines) reads all six drawn
blocks in the rules bench of signoff/cotap.toml. Run alone on the three new
blocks it gave no violation, with every N+ area within 1.38 um (clock
generator) and 4.57 um (level shifters) of a substrate tie.

7 Real-number model
===================

The model (model/cotap_model.sv) shares the charge of the precharge with the
pad side and the electrode at every falling clk edge:

    Vx = ((C + c_top) VR + q + C VR) / (C + c_top + c_pad + Cp)

The model bench (benches/model/model.tcl) takes the parameters from block runs at
the corner. An AC run of the bank alone gives C in each range, and an AC
run of the pump with every switch open and the kit's pad cell gives c_pad
at 1.25 V. A transient run of six copies of the extracted pump, bank and
comparator, each with the pad cell and a 1 kOhm panel, gives Vx at 0.5 C,
1.5 C and 3 C, and a straight line through 1/Vx against Cp gives the
numerator and the denominator above. c_top and q are what that line leaves
after C and c_pad. The comparator's trip point comes from the offset bench
without mismatch. The model is then run in Icarus and compared with two
whole-circuit runs of two periods, one in each range, at C (decision at T)
and 2 C (decision at 2T). The table below gives the parameters and the
agreement from the model bench of `make datasheet` on commit 190e891, on
the extracted core, whose largest errors equal those of the sign-off run of
commit 20693f5 to the digits given.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - C, range A
     - 10.719 pF
     - 11.777 pF
     - 9.659 pF
   * - C, range B
     - 3.186 pF
     - 3.500 pF
     - 2.872 pF
   * - c_top, range A
     - 74 fF
     - 71 fF
     - 95 fF
   * - c_top, range B
     - 40 fF
     - 38 fF
     - 61 fF
   * - c_pad
     - 691 fF
     - 695 fF
     - 686 fF
   * - q, range A
     - -11.2 fC
     - -4.4 fC
     - -5.2 fC
   * - q, range B
     - -10.0 fC
     - -3.5 fC
     - -4.6 fC
   * - trip point above vth
     - -0.05 mV
     - -0.55 mV
     - 0.74 mV
   * - largest Vx error
     - 0.023%
     - 0.019%
     - 0.025%

C in range B holds the 0.664 pF compensation beside the fixed section, and
c_pad the pad cell's extracted wiring (1.28). The whole-circuit runs
simulate cotap_core extracted, and its routes between the blocks (section 9)
are left out of the block runs, so a slip in them reaches the comparison and
not the parameters. The largest error was about 0.15% while the top
netlist carried routing estimates that the block runs left out, and is about
0.02% with the drawn routes.

8 Simulator options
===================

Every whole-circuit run takes its options from the [spice] line of
signoff/cotap.toml. The block benches of the comparator and the pump set
their own line with the same reltol. The table below gives the reason for
each option.

.. list-table::
   :header-rows: 1

   * - Option
     - Reason
   * - method=gear
     - The converter's nodes are switched by steps (the share and precharge
       edges), and the trapezoidal rule rings on such steps. Every run of
       the project since the first whole circuit has used gear, and the
       trapezoidal rule was tried only in the single runs of 1.4 and 1.20.
   * - reltol=1e-5
     - At 1e-4 held decisions were lost and runs stopped at regenerative
       edges (1.4, 1.8, 1.20).
   * - trtol=1
     - At the default of 7 the truncation-error test passed steps in which
       held registers lost their state, and a threshold run stopped (1.27).
   * - noopiter
     - The first direct Newton step of the operating point returned NaN
       with the kit's OSDI models (1.3).
   * - altermod of the antenna diodes (tt and rs of darea and dperim at 0)
     - The diodes' forward parameters stopped runs with 'timestep too
       small', and these diodes are never forward biased (1.10).
   * - rshunt=1e12 (signoff/cotap_macro.toml only)
     - The macro's flat extraction holds nets that no device touches, and
       macro_b stopped at slow_cold without a DC path for them (1.39).
   * - none for the RTL view
     - ngspice sets trtol to 1 in a circuit with XSPICE devices (the
       bridges and d_cosim), the value that the option line gives already,
       so both views of the whole circuit run at the same options. The
       bridges keep their default delays of 1 ns.

9 Macro
=======

layout/cotap.tcl draws two cells with straight wires on named layers.
cotap_core places the six drawn blocks. The clock generator runs along the
bottom under a channel of eleven Metal4 tracks at 0.6 um pitch, with the
phase lines rising on Metal5 columns from it and dropping on Metal5 columns
to the pump. The comparator sits on the channel and the bank over it. The
pump fills the pocket that the bank leaves below its compensation MIM, so
top runs 19 um on Metal4 from the pump to the bank's first top bus and drops
on Metal5 to the comparator's input, away from the phase corridor west of
the comparator. On its way to the bus top crosses the four Metal5 drops of
p1b, p2b, p1db and liftb beside the pump, 0.09 um2 of overlap each, and
passes under the bank's sec collector for 12 um; no other clock line or the
strobe crosses it. Both level-ups and the level-down sit under the
comparator's vth MIMs, whose bottom plate is vss, and the vdd and vss
trunks run on Metal2 along the west edge. cotap places cotap_core and the
debounce's GDS from the flow, turned so that its pins face the east edge,
joins clk, range_a, raw, vddd and vss, and labels every pin at the edge.
The script takes each block's pins from the block's own coordinates. The
macro's DRC, LVS and LEF are those of signoff/cotap_macro.toml.

The table below gives the split of the macro's area. Every figure but the
debounce's is signoff's area of that cell (CELL.area_um2) from `signoff run`
of its configuration in the CI run of commit 20693f5, and the debounce's is
its 40 um die from the flow. The shifters lie under the comparator's MIMs,
so the blocks add up to more than the macro.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - cotap (macro)
     - 29,532 um2
   * - cotap_capbank
     - 14,106 um2
   * - cotap_comparator
     - 6,628 um2
   * - cotap_clockgen
     - 3,223 um2
   * - cotap_debounce (40 um block)
     - 1,600 um2
   * - cotap_levelup, two
     - 1,214 um2
   * - cotap_leveldown
     - 386 um2
   * - cotap_pump
     - 264 um2

The bank was 37,526 um2, two thirds of it full-size dummy units. It now
holds its eight units in two rows of four inside a ring of dummy strips 2.4
um wide, cut to the units' edges, so every unit sees the same MIM edge at
the same gap on each side. The table below gives its bench figures at tt
(capbank_block of signoff/cotap_capbank.toml) before and after, and after
the compensation was resized as given below.

.. list-table::
   :header-rows: 1

   * - Bank
     - C, range A
     - C, range B
     - Ratio
   * - 6 x 4 units with full dummies
     - 10.7685 pF
     - 3.20301 pF
     - 3.36201
   * - 2 x 4 units in a dummy ring
     - 10.7249 pF
     - 3.19205 pF
     - 3.35988
   * - compensation 21.0 um
     - 10.7186 pF
     - 3.1857 pF
     - 3.36458

The routes of cotap_core carry 3.2 fF on pad and 6.9 fF on top, the
capacitance of each net in `signoff extract signoff/cotap.toml cotap_core`
less that of the blocks' own extractions, against the 10 fF and 20 fF that
the top netlist estimated. The compensation balances the pad side alone (a
parasitic on top cancels from the untouched Vx), so its MIM went from
21.1 um (0.671 pF) to 21.0 um (0.664 pF), 6.3 fF less for the 6.8 fF less
on pad.

The debounce runs through the stock flow on a 40 um die with a Metal2 and
Metal3 ring of its own, its five signal pins on Metal3 at the west edge.
Its 25 cells fill 46% of the 31.2 um by 30.24 um core (6_report of `make flow`
on commit 20693f5).

The kit's antenna deck ran once on the macro's GDS, flat and on one thread,
and reported no violation in any of its 31 rule categories (3.6 s). The
rules bench reads the macro's GDS beside the six blocks and found no LU.b
or wide-line spacing violation in it, with every N+ area within 8.87 um of
a substrate tie.

The three planted faults of the drawing are patches of layout/cotap.tcl
or of a file that stays simulated, each with its build. The table below
gives them.

.. list-table::
   :header-rows: 1

   * - Fault
     - What it plants
     - Caught by
   * - bottom_plate_swap
     - the pump's p1d and lift columns (and p1db and liftb) drop to each
       other's tracks in the phase channel
     - duty_decisions_typical (4 of 5 decisions at tt)
   * - pad_wiring_twice
     - the pad cell's wiring twice in the whole-circuit benches, 0.43 pF
       more on pad than the model's block runs take. No drawn slip of that
       size is plausible in the core, whose routes carry a few fF against
       the 0.18 pF that the 3% limit needs in range B
     - model_vx_agreement_typical (6.72% at tt)
   * - macro_clk_range_crossed
     - the core's clk and range_a drop onto each other's debounce pins
     - the macro's lvs

The block scripts and the top script source layout/helpers.tcl for the
helpers that they repeated (a device from the kit's generator, a rectangle,
a via or contact stack, a tie, a label that is a port, a terminal). The
level-up and level-down scripts still share their two-domain floor plan,
about 110 lines, which is no helper.

