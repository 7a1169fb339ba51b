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

The whole-circuit run stopped at an edge of p2 with 'timestep too small,
trouble with node vr', at a different edge for each change of options. The
vr node then held only the junctions of S1 and S3 behind the 1 kOhm of the
source. The routing of vr is now estimated (20 fF, pump group) and every run
sets gmin to 1e-11 S, with which top_a, top_b, power_a and power_b finish at
all three corners. A maximum step of 10 ns also passed at tt, at a higher
cost. The cause inside the models was not found.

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

2 Run times
===========

Each bench was run alone through `signoff sim` at each corner, on one
ngspice thread. The table below gives the user CPU time of each run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Budget
   * - top_a
     - 40 s
     - 38 s
     - 38 s
     - 300 s
   * - top_b
     - 40 s
     - 38 s
     - 38 s
     - 300 s
   * - power_a
     - 16 s
     - 15 s
     - 15 s
     - 120 s
   * - power_b
     - 14 s
     - 14 s
     - 14 s
     - 120 s
   * - offset, per sample
     - 7 s
     - 7 s
     - 7 s
     - 30 s

The offset times are the mean over 30 mismatch samples at each corner, run
with the kit's mismatch libraries from decks outside the sign-off command,
with at most 8.6 s for a sample. `signoff run` takes its 30 samples at tt. A whole `signoff run` of
signoff/cotap.toml, with the planted fault, took 8.7 CPU minutes and 1.9
minutes on 8 cores.
