=====================
COTAP design review
=====================

1 Scope
=======

The plan of COTAP was reviewed before design work against the specification
alone. Concrete cases were worked through it by hand, and only faults that
could be shown were kept. A second reading of the plan later added two cases
on the transistor benches (R-1 and R-2). No circuit was simulated in either
review. The plan carries every fix below.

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
       precharge of top_a and top_b (R-1). The logic bench that changes range
       in each half-period comes with the debounce, which is not built yet.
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
     - Touch window from 1.25T to 6.75T. Judged decisions k = 1, 3 to 6 and
       8 to 12.
     - The window is in top_a and top_b. The flag itself is judged once the
       debounce netlist is in the whole-circuit run (R-2), not built yet.
   * - DR-4
     - Rows held on the extracted core could be judged only on schematics,
       and a fault in a drawn block's schematic would no longer change what
       is simulated.
     - serious
     - A drawn block gets its layout key, so every bench simulates its
       extraction. Faults patch files that stay simulated.
     - The bottom-plate fault patches the top netlist (faults check of
       cotap). The layout keys come with the drawn blocks, not built yet.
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
     - Not built yet. The debounce netlist is not in the whole-circuit run,
       so touch_right stands in the pending list.
