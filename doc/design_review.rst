=====================
COTAP design review
=====================

1 Scope
=======

The plan of COTAP was reviewed before design work against the specification
alone. Concrete cases were worked through it by hand, and only faults that
could be shown were kept. A second reading of the plan later added two cases
on the transistor benches (R-1 and R-2). No circuit was simulated in either
review. A review of the first whole circuit then read every netlist, plotted
its waveforms and made runs outside the sign-off benches (L-1 to L-7). A
review of the circuit that met every row of the specification made more
such runs on the extracted core (M-1 to M-10). The rows M-1 to M-10 are
the findings that the drawn clock generator and level shifters came with;
M-5 is covered in part, and M-8 is still open. A review of the drawn leaf
blocks measured CI's cost and the debounce's share of it (M-11 to M-14),
and a reading of the revised plan against the project added P-1 to P-5.
The mixed-level benches cover M-11 and P-1 to P-4, and the drawn macro
covers M-12, M-14 and P-5. M-13 is covered by the datasheet's runs on the
extracted core, named beside each curve and table of the datasheet.

2 Findings
==========

The table below lists every finding, its severity, the fix and the test or run
that covers it. A run that comes with a part not built yet is named as such.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A range register clocked at the start of p1 applies a change of
       range_a one period late, so the debounce counts a decision taken with
       the old capacitor and a touch of three decisions sets the flag.
     - serious
     - Range latch transparent while p1 is high. The debounce synchronizes
       range_a, restarts its count and skips decisions that the change did
       not reach.
     - The range latch is in cotap_clockgen and is rewritten in the first
       precharge of top_a and top_b (R-1). The logic bench (logic_bench)
       changes range in the precharge, in the share, 5 ns before a falling
       edge and with the clock stopped high, in both directions, against the
       model with the debounce RTL. The whole-circuit bench top_range, with
       the routed debounce on transistors, changes range in mid precharge
       and in mid share and judges eleven decisions and the flag after each
       change (range_change_decisions, range_change_touch) at every
       corner.
   * - DR-2
     - With a clocked range register and a clock that starts high, the first
       share runs with whatever range the operating point gave.
     - serious
     - The same p1-transparent latch. The benches start with clk high.
     - top_a and top_b judge the decision at T (k = 1) at every corner
       (raw_decision_a, raw_decision_b, function_typical).
   * - DR-3
     - A finger that leaves at 8.75T clears the flag only after the run ends,
       so the debounced flag is never shown clearing on transistors.
     - serious
     - Touch window from 1.25T to 7.25T (L-2). Touch then rises at the 5.5T
       sample and falls at the 11.5T sample, inside the 12.3T run.
     - The window is in top_a and top_b, which run the routed debounce on
       transistors and judge the flag before and after the samples at 5.5T
       and 11.5T (touch_a, touch_b) at every corner.
   * - DR-4
     - Rows held on the extracted core could be judged only on schematics,
       and a fault in a drawn block's schematic would no longer change what
       is simulated.
     - serious
     - A drawn block gets its layout key, so every bench simulates its
       extraction. Faults patch files that stay simulated.
     - The pump, the bank and the comparator have their layout keys in
       signoff/cotap.toml, so every bench simulates their extraction. The
       bottom-plate fault (function_typical) and the pad wire fault
       (model_vx_agreement) patch the top netlist, and each drawn block's
       configuration catches a layout slip in its LVS.
   * - DR-5
     - Kickback of the input gates moves a vth that is fed through 1 kOhm by
       about 0.2 V, an offset of 15 to 50 mV toward touched.
     - serious
     - vth is decoupled on chip inside cotap_comparator.
     - offset bench with inn through 1 kOhm, 30 mismatch samples
       (comparator_offset). The mean of the samples is the systematic part.
   * - DR-6
     - A ground switch that closes with the top switch drags the top node
       below ground by up to 1.27 V with a shorted electrode.
     - minor
     - Ground switch on p1d, two gates after p1, and p2 waits for p1d.
     - top_min_v of top_a and top_b, held at -0.3 V or above by the rows
       top_min_a and top_min_b.
   * - DR-7
     - S2 and S5 were bare NMOS switches.
     - minor
     - Every pump switch is a transmission gate.
     - Read in spice/cotap_pump.spice.
   * - DR-8
     - The accuracy split gave the capacitor corners 5.0%, where bcs costs
       5.3%.
     - minor
     - Budget corrected. Range B at fast_hot is the worst case.
     - untouched_error_b and separation_b at fast_hot.
   * - DR-9
     - The switch-driver budget of 0.3 uW was below the 0.32 uW of the gate
       charge alone.
     - minor
     - Budget 0.45 uW, total 3.05 uW.
     - power_a at tt with every supply printed (power_typical).
   * - R-1
     - No transistor bench changed the range, so a range latch that can't be
       rewritten passed every row while the IP stayed in one range in use.
     - serious
     - top_a starts in range B and top_b in range A, and range_a changes at
       0.25T inside the first precharge. All ten decisions stay judged.
     - raw_decision_a, raw_decision_b and function_typical at every corner.
   * - R-2
     - No figure judged the touch output of the whole circuit, so a debounce
       fed with the complement of raw would pass every row.
     - serious
     - A figure touch_right in top_a and top_b, checking the level before and
       after the samples at 5.5T and 11.5T, with binding rows at every corner.
     - touch_right of top_a and top_b, held by the rows touch_a and touch_b
       at every corner, with the routed debounce netlist in the
       whole-circuit run.
   * - L-1
     - Whole-circuit runs stopped with 'timestep too small' at a p2 edge, and
       with the kit's pad cell on pad every run stopped.
     - serious
     - Two causes. The kit's antenna diode model steps its reverse current
       at 3 n Vt, and the benches drop its transit time and series
       resistance, which act only in forward conduction (design notes 1.10).
       The vr stop itself comes at regenerative edges, where Newton does not
       converge at reltol 1e-4, and no element on vr takes part (design
       notes 1.4). Every whole-circuit run is at reltol 1e-5, and gmin is at
       its default.
     - make sweep, eight electrode values through 1 kOhm in each range at
       every corner, 48 runs, each to its end, run again with the routed
       debounce in the top cell. A power run that stopped with the debounce
       held out of reset is in design notes 1.26.
   * - L-2
     - The decision at 2T, the only one within a period of the touch, was not
       judged, and the release fell in a share phase.
     - serious
     - Release at 7.25T. Judged decisions k = 1 to 4, 6 to 9, 11 and 12.
     - raw_decision_a, raw_decision_b and function_typical at every corner.
   * - L-3
     - With vdd up and vddd at 0 V the level shifters sat near mid-rail and
       vdd drew tens of microamperes.
     - serious
     - A keeper in each shifter pulls nodea down while nodeb is high, so the
       IP idles in precharge.
     - vddd_off bench, rows vddd_off_current (at most 1 uA) and
       vddd_off_levels at every corner.
   * - L-4
     - The pad cell's 0.2 to 0.27 pF took untouched_error_b at fast_hot to
       about -10%.
     - serious
     - The kit's pad cell on pad in every whole-circuit and power bench, and
       a 0.24 pF MIM beside the fixed section of the bank.
     - untouched_error_b and separation_b at every corner, with the pad cell.
   * - L-5
     - The 3.8 pF vth MIM gave inn an antenna ratio near 300 against 200.
     - serious at tape-out
     - An antenna diode on inn inside cotap_comparator.
     - The kit's antenna deck run once on each drawn block, no violation
       (design notes, section 6).
   * - L-6
     - The comparator reset 10 ns into the share phase and left about 30 to
       43 fC on the shared node.
     - minor
     - The strobe is a pulse of 62 to 94 ns from the rising clk edge, so the
       comparator resets after its decision and 59 to 88 ns before p2 opens,
       and the precharge that follows drives top, bot and pad. A strobe held
       into the precharge lost held decisions (design notes 1.13, 1.20).
     - Rows strobe_width and reset_before_p2 from the clock generator bench
       at every corner, and row pump_charge_left_b of the pump's block
       configuration at every corner.
   * - L-7
     - The estimates for the routing between blocks would have been deleted
       with the drawn blocks' own estimates.
     - minor
     - A group of its own for the routing between blocks, now in
       spice/cotap_core.spice.
     - Read in spice/cotap_core.spice.
   * - M-1
     - The kit's pad cell was simulated from its schematic, which holds its
       ESD devices only. Its drawn pad metal and wiring put 0.42 pF more on
       the pin, which took range B to -11.9% untouched and 0.3997 V of
       separation at fast_hot.
     - serious
     - The wiring from a Magic extraction of the kit's layout (make padcell)
       hangs beside the pad cell in every whole-circuit, power and model
       bench and in pump_block, and the compensation MIM grew from 0.240 pF
       to 0.671 pF (design notes 1.28).
     - untouched_error_b and separation_b at every corner with the pad's
       wiring. tests/padcell.test for the extraction's reader.
   * - M-2
     - A register of the routed debounce lost its state within one accepted
       time step, with no clock edge at its pins, so the flag rose late or
       never.
     - serious
     - trtol=1 in every run of signoff/cotap.toml (design notes 1.27).
     - top_duty (40% clock, 50 ns edges) with rows duty_decisions,
       duty_touch and duty_decisions_typical at every corner. The case and
       the debounce alone stay in benches/top/reproducers.toml, each with a
       twin at the landed trtol (runs/held_states.md).
   * - M-3
     - Runs stopped with 'timestep too small' near the touch threshold of
       range B.
     - serious
     - The fix of M-2.
     - threshold_b of benches/top/reproducers.toml, which stops at the landed
       trtol and finishes with the fix.
   * - M-4
     - VR through 10 kOhm drove vr to -0.44 V and top to -0.13 V, and the
       datasheet stated no limit on the VR source.
     - serious for integration
     - The datasheet's section on VR gives the charge, the average and peak
       current, the largest source resistance (5 kOhm, or 10 kOhm with
       2.2 pF at the pin) and the power with VR from vdd.
     - top_vr at 10 kOhm and 2.2 pF with rows vr_min, vr_top_min,
       vr_decisions, vr_separation and vr_untouched_error at every corner,
       and the search in runs/vr_interface.md.
   * - M-5
     - The clock generator, the level shifters and the top were not drawn.
     - serious at tape-out
     - The clock generator and both level shifters are drawn and simulated
       from their extraction. The top cell is not drawn yet.
     - signoff/cotap_clockgen.toml, cotap_levelup.toml and
       cotap_leveldown.toml (DRC, LVS, a row each), the rule script and the
       kit's antenna deck on each block (design notes, section 6).
   * - M-6
     - vdd and vddd never moved apart in the corners.
     - minor
     - Three crossings with the supplies apart.
     - make crossings with slow_cold_split, fast_hot_split and slow_hot for
       clockgen, top_range, resolve and vddd_off (design notes, section 3).
   * - M-7
     - The offset at slow_cold and fast_hot came from decks outside the
       project.
     - minor
     - make offset runs the offset bench with its 30 fixed-seed samples at
       every corner through signoff sim.
     - make offset, named in README.md and the datasheet.
   * - M-9
     - make sim stopped at once on a clean clone, since it built nothing
       before it simulated.
     - serious for users
     - Every make target builds the layouts and the pad wiring that it
       simulates.
     - Each README command run once on a clean clone, with its time in
       README.md.
   * - M-10
     - The datasheet gave the design threshold as 1.5 C, where Vx equals
       VTH at 1.4 C, so a measured threshold read 5% low when it was high.
     - minor
     - The design value is now 1.4 C + 0.4 P with the compensated pad
       capacitance P (14.27 pF and 3.77 pF), in the datasheet and the design
       notes.
     - Read in the datasheet, section 5, against make sweep.
   * - M-11
     - CI took 107 CPU minutes on one machine and 232 on another, so a
       machine of 2 slower cores would pass CI's 120 minutes. The routed
       debounce was about 63% of every whole-circuit time point.
     - serious
     - Mixed-level benches: the debounce's RTL in Icarus through d_cosim
       where the question is analog, the routed netlist where it is the
       debounce's transistors (design notes 1.33).
     - The CPU time of .ci/run against that of commit da83d14 on one
       machine (design notes, section 4). tests/cosim.test for the flag
       of the RTL view.
   * - P-1
     - With the RTL in top_a, top_b and top_range, no corner would see the
       routed debounce clear its flag or restart its count on transistors.
     - serious
     - debounce_block joins signoff/cotap.toml at every corner and the
       crossings.
     - Rows debounce_set, debounce_clear and debounce_restart at every
       corner with 5 ns and 50 ns clock edges.
   * - P-2
     - cotap_debounce's entry named top_a, which would no longer simulate
       it.
     - serious
     - Its entry names debounce_block.
     - signoff validate and the sign-off run.
   * - P-3
     - The two faults that patched spice/cotap.spice would miss the RTL
       view.
     - serious
     - The analog core is its own netlist, spice/cotap_core.spice, which
       both views instantiate, and both patches apply to it.
     - bottom_plate_swap (routed view, top_duty) and pad_wire_picofarads
       (RTL view, model bench) caught in the faults group. With the core
       drawn, bottom_plate_swap patches the drawing and pad_wiring_twice
       the benches' pad wiring (design notes, section 9).
   * - P-4
     - The budget allowed too much CPU.
     - serious
     - The whole .ci/run at most 0.65 times the CPU time of da83d14's, side
       by side on one machine.
     - The two CPU times in the design notes, section 4.
   * - M-12
     - A macro listed whole in every whole-circuit bench would put the
       debounce's extracted cells back into each of them.
     - serious
     - The macro is drawn as cotap_core, listed in the benches, and cotap,
       signed off by its own configuration.
     - signoff/cotap.toml lists cotap_core with its layout, and
       signoff/cotap_macro.toml signs off cotap with DRC, LVS, LEF and the
       rows macro_decisions and macro_touch on the macro extracted whole.
       The CPU times are in the design notes, section 4.
   * - M-13
     - The datasheet's curves and VR tables come from netlists before the
       pad wiring and the drawn clock generator.
     - minor
     - Take them again on the extracted core.
     - `make datasheet` and the VR runs on the extracted core, named beside
       each curve and table of the datasheet.
   * - M-14
     - The layout scripts repeat the same helpers, about 200 lines between
       the two level shifters.
     - minor
     - One file of shared helpers that every script sources.
     - layout/helpers.tcl, sourced by the six block scripts and the top
       script. Each block's GDS stayed the same in a flattened XOR of every
       layer, and `duplicates` on layout/ lists only the shifters' shared
       floor plan (design notes, section 9).
   * - P-5
     - The compensation MIM and the datasheet's route limit rest on the
       estimates of 10 fF on pad and 20 fF on top.
     - serious
     - Draw both nets short and resize the compensation on their extracted
       capacitance.
     - pad carries 3.2 fF and top 6.9 fF of drawn route, and the
       compensation went from 0.671 pF to 0.664 pF (design notes, section
       9). separation_b at every corner in the sign-off run on the
       extracted core, and the datasheet's route limit from top_b at
       fast_hot on it.
