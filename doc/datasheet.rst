===============
COTAP datasheet
===============

1 Description
=============

COTAP is a capacitive touch-key readout IP for a low-power microcontroller in
IHP SG13G2. It converts the capacitance of one electrode into a raw touch
decision once every period of a 32.768 kHz clock and filters the decisions
into a debounced touch flag. Two electrode ranges are selected by a pin.

The front end is a switched-capacitor charge-sharing converter. In the
precharge phase p1 the sampling capacitor C is charged to VR with its bottom
plate grounded while the electrode Cp is discharged. In the share phase p2
the bottom plate of C is lifted to VR and its top plate shares its charge
with the electrode, so the shared node settles at

    Vx = 2 VR C / (C + Cp)

which is VR (1.5 V) with C equal to the untouched electrode and 2VR/3
(1.0 V) when a touch doubles Cp. A StrongARM comparator with an sg13_hv PMOS
input pair compares Vx with VTH (1.25 V) at the rising clock edge that ends
the share phase, and raw is 1 for a touch. The converter has no amplifier and
no bias current.

The analog blocks run from vdd with sg13_hv devices. The pins, the level-down
of the decision and the debounce run from the logic supply vddd. The diagram
below shows the signal path.

::

      vddd domain            |                   vdd domain
                             |
  clk -----+--> [level-up] -----> [clock generator] --p1, p1d, p2--> [pump] <--> pad --1k-- Cp
           |                 |      ^       |    \---range------->    |  top, bot, sec
  range_a -+--> [level-up] ---------/       |                     [capacitor bank]
           |                 |              | strobe                  | top = Vx
           v                 |              v                         v
  rst_n -> [debounce] <- raw <- [level-down] <-- dec -- [comparator] <-- vth
               |             |
               +--> touch

2 Pins
======

The table below lists the pins of the top cell cotap.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd
     - supply
     - 3.3 V
     - analog supply
   * - vddd
     - supply
     - 1.2 V
     - logic supply
   * - vss
     - supply
     - 0 V
     - ground and substrate
   * - vr
     - analog input
     - 1.5 V
     - charge-sharing reference
   * - vth
     - analog input
     - 1.25 V
     - comparator threshold, decoupled on chip
   * - pad
     - analog
     - vdd
     - electrode, on the kit's analog pad cell (sg13g2_IOPadAnalog)
   * - clk
     - input
     - vddd
     - 32.768 kHz clock, high in the precharge phase
   * - range_a
     - input
     - vddd
     - 1 selects range A (C = 10 pF), 0 range B (C = 2.5 pF)
   * - rst_n
     - input
     - vddd
     - asynchronous reset of the debounce, active low
   * - raw
     - output
     - vddd
     - raw decision of the last clock edge, 1 = touched
   * - touch
     - output
     - vddd
     - debounced touch flag, 1 = touched

The touch output and rst_n belong to the debounce, whose routed layout and
netlist are in the top cell beside the analog core (section 11.2). The
whole-circuit runs whose question is analog take the debounce's RTL in
Icarus behind the same kit cells on its pins, and those on the debounce's
own transistors (the power, the 40% clock and the logic supply off) take the
routed netlist.

3 Operating conditions
======================

3.1 Absolute maximum ratings
----------------------------

No absolute maximum ratings have been characterised for the IP. The device
ratings of the kit's sg13_hv devices, standard cells and analog pad cell
apply.

3.2 Recommended operating conditions
------------------------------------

The table below gives the conditions under which the characteristics of
section 4 hold. VR, VTH and the clock are supplied from outside the IP.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - VR
     -
     - 1.5
     -
     - V
   * - VR source resistance, no decoupling (section 8)
     -
     - 1
     - 5
     - kOhm
   * - VR source resistance with 2.2 pF or more at the pin (section 8)
     -
     -
     - 10
     - kOhm
   * - VTH, through 1 kOhm
     -
     - 1.25
     -
     - V
   * - clk frequency
     -
     - 32.768
     -
     - kHz
   * - panel series resistance
     -
     - 1
     -
     - kOhm
   * - electrode, range A, untouched and touched
     -
     - 10 and 20
     -
     - pF
   * - electrode, range B, untouched and touched
     -
     - 2.5 and 5
     -
     - pF

3.3 Electrode pad
-----------------

The pad pin must sit on the kit's analog pad cell (sg13g2_IOPadAnalog),
with the panel joined at its bond pad. The bank holds a compensation MIM of
0.664 pF (21.0 um square) beside its fixed section, which matches the
capacitance that the pad side takes in the share phase: the pad cell's ESD
devices (0.2 to 0.27 pF over the swing), its pad metal and wiring
(0.421 pF on the bond pad and 0.010 pF on the core side, from a Magic
extraction of the kit's layout by `make padcell`), the switch junctions on
pad and the pad route that the core draws, which carries 3.2 fF in the
core's extraction. Any capacitance from the pad cell to the pin beyond
these is left uncompensated. It lowers the untouched Vx and the separation,
and range B at fast_hot has the least margin.

top_b at fast_hot on the extracted core of commit 190e891 (`signoff sim
signoff/cotap.toml top_b --corner fast_hot`) gives a separation of
0.412 V and an untouched error of -5.21%. By the charge balance of section
12, a capacitance added on the pad side scales each Vx by D/(D + dP), where
D = C + c_top + c_pad + Cp is 6.118 pF untouched and 8.618 pF touched in
range B at fast_hot (model bench of the same commit). A further 0.107 pF
then takes the separation to its limit of 0.40 V, and 0.186 pF takes the
untouched error to -8%. The route from the pad cell to the pin must
therefore add less than 0.10 pF. These two figures are arithmetic on the
simulated figures, not a simulation.

With a compensated pad capacitance P the separation is VR C / (3C + 2P),
about 0.42 V in range B with P near 0.66 pF, so the stretch separation of
0.45 V is out of reach in range B with this pad cell, while range A keeps
about 0.48 V.

4 Electrical characteristics
============================

The characteristics are given at three corners. The table below defines
them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vddd
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - bcs

Each whole-circuit run takes ten judged decisions with the electrode stepped
from untouched to touched and back. Vx is read 100 ns before the rising clock
edge, and the untouched error is taken against 2 VR C/(C + Cp) with the
nominal C. The table below gives the figures of runs of single benches on
commit 190e891, one run folder a run, which simulate the analog core
extracted whole from its drawn layout (cotap_core, with the wiring between
the blocks) and the kit's pad cell with its extracted wiring (section 3.3).
Range A comes from top_a of `make datasheet`, and range B, the range
changes and the logic supply off from `signoff sim -j 1 signoff/cotap.toml
BENCH --corner CORNER` with top_b, top_range and vddd_off. top_a, top_b and
top_range take the debounce's RTL in Icarus behind kit cells on its pins,
and vddd_off and the power runs take the routed debounce as kit standard
cells. No whole `signoff run signoff/cotap.toml` was made for these
figures.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - raw decisions right, range A
     - 10 of 10
     - 10
     - 10
     - 10
     -
   * - raw decisions right, range B
     - 10 of 10
     - 10
     - 10
     - 10
     -
   * - Vx untouched, range A
     -
     - 1.501
     - 1.572
     - 1.424
     - V
   * - Vx touched, range A
     -
     - 1.025
     - 1.089
     - 0.957
     - V
   * - Vx untouched, range B
     -
     - 1.497
     - 1.567
     - 1.422
     - V
   * - Vx touched, range B
     -
     - 1.078
     - 1.143
     - 1.010
     - V
   * - Vx separation, range A
     - at least 0.40
     - 0.477
     - 0.483
     - 0.468
     - V
   * - Vx separation, range B
     - at least 0.40
     - 0.419
     - 0.424
     - 0.412
     - V
   * - untouched Vx error, range A
     - within 8
     - +0.09
     - +4.78
     - -5.05
     - %
   * - untouched Vx error, range B
     - within 8
     - -0.20
     - +4.47
     - -5.21
     - %
   * - lowest voltage of the shared node, range A
     - at least -0.3
     - 0.655
     - 0.702
     - 0.614
     - V
   * - lowest voltage of the shared node, range B
     - at least -0.3
     - 0.684
     - 0.727
     - 0.647
     - V
   * - comparator offset, mean -+ 3 sigma of 30 samples
     - within 30
     - -7.62, +7.96
     - -7.25, +6.83
     - -7.91, +9.54
     - mV
   * - total power, range A, touched
     - at most 4.5 at tt
     - 2.69
     - 2.65
     - 3.15
     - uW
   * - total power, range B, touched
     - at most 2.5 at fast_hot (stretch)
     - 1.22
     - 1.08
     - 1.76
     - uW
   * - debounced flag checks at 5.5T and 11.5T, ranges A and B
     - 4 of 4
     - 4, 4
     - 4, 4
     - 4, 4
     -
   * - decisions right with range changes (top_range)
     - 11 of 11
     - 11
     - 11
     - 11
     -
   * - vdd current with vddd at 0 V
     - at most 1000
     - 0.09
     - 0.03
     - 5.5
     - nA

The offset at tt comes from the 30 fixed-seed mismatch samples of the offset
bench in `make datasheet`, and those at slow_cold and fast_hot from `make
offset` (section 9.1), both on commit 190e891. The power rows come from the
power runs of section 7. The Vx separation meets the stretch limit of
0.45 V at every corner in range A and misses it in range B (section 3.3).

5 Transfer curve and touch threshold
====================================

The figure below gives Vx at the decision against the electrode in both
ranges. The points come from `make sweep`, the whole circuit with the
extracted core at eight electrode values from 0.5 C to 3 C at every corner.
The lines come from the real-number model, run in Icarus over 201 electrode
values with the parameters of each corner from the model bench (section 12).
The model was characterised at 0.5 C, 1.5 C and 3 C only, so the other sweep
points check it in between.

.. figure:: datasheet_transfer.png

   Vx against Cp. Points: `make sweep` (48 runs), extracted core. Lines:
   the model (model_curve in Icarus), parameters of the model bench at each
   corner. Both from `make datasheet` on commit 190e891.

The touch threshold is the electrode capacitance at which Vx crosses VTH,
interpolated between the two sweep points around it, where the decision
flips as well. Vx equals VTH at Cp = 1.4 C + 0.4 P, where P is the
compensated pad capacitance of section 3.3, so the design value is 14.27 pF
in range A and 3.77 pF in range B. The table below gives the threshold from
the same `make sweep` on commit 190e891 (extracted core, debounce RTL).

.. list-table::
   :header-rows: 1

   * - Range
     - tt
     - slow_cold
     - fast_hot
     - Design
   * - A (C = 10 pF)
     - 14.37 pF
     - 15.93 pF
     - 12.88 pF
     - 14.27 pF
   * - B (C = 2.5 pF)
     - 3.77 pF
     - 4.25 pF
     - 3.36 pF
     - 3.77 pF

The spread follows the MIM corners, since VTH is a fixed voltage and Vx
scales with C against the electrode. An electrode must therefore rise by more
than 59.3% (range A) or 70.1% (range B) of C above its untouched value to be
called touched at every corner.

6 Timing
========

Each clock period T of 30.52 us holds one precharge (clk high) and one share
phase (clk low). The rising clock edge raises the comparator strobe, and the
share switches open only after the comparator has resolved and returned to
reset. The table below gives the timing at each corner from the runs of
`make datasheet` on commit 190e891. The dead times and the strobe figures
come from the clockgen bench of signoff/cotap.toml on the extracted clock
generator and level-up. The resolve time comes from the resolve bench
(benches/blocks/comparator_resolve.sp, the same deck as in
signoff/cotap_comparator.toml) at 50 mV of overdrive on the extracted
comparator. Raw valid is the delay
from the middle of the clock edge to raw at half of vddd, at the first
touched (2T) and first untouched (8T) decision of top_a on the extracted
core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit or budget
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - dead time, p2 to p1 (rising clk)
     - 5 to 200
     - 29.15
     - 28.04
     - 29.79
     - ns
   * - dead time, p1 to p2 (falling clk)
     - 5 to 200
     - 27.64
     - 26.63
     - 28.18
     - ns
   * - strobe pulse from the rising clk edge
     - at least 30
     - 104.43
     - 120.94
     - 88.12
     - ns
   * - strobe fall before p2 opens
     - at least 20
     - 92.46
     - 74.20
     - 103.07
     - ns
   * - comparator resolve at 50 mV
     - at most 20
     - 8.77
     - 9.71
     - 8.34
     - ns
   * - raw valid after the rising clk edge, later of rise and fall
     - at most 200
     - 10.64
     - 12.59
     - 9.71
     - ns

The figure below shows the shared node, raw and touch over the top_a run at
tt. The bench starts in range B and changes to range A inside the first
precharge, so raw before the first decision at T holds whatever the
operating point left in the output latch. touch rises at the 5.5T sample and
falls at the 11.5T sample, four decisions after each step of the electrode.

.. figure:: datasheet_timing.png

   top node, raw and touch against time in clock periods, top_a at tt from
   `make datasheet` on commit 190e891, extracted core with the debounce's
   RTL. The shaded band is the touch.

7 Power
=======

The VR source delivers 2C (2VR - Vx) of charge each period, which is most of
the power in range A. The table below gives the power of every supply with
the electrode touched throughout, over periods 2 to 4 of power_a and power_b
(the power runs of `make datasheet` on commit f3f4f2b, which run `signoff
sim -j 1 signoff/cotap.toml power_a --corner CORNER` and the same for
power_b). The runs simulate the extracted core with the routed debounce as
kit standard cells, its clock tree of buf_4. The limit of 4.5 uW holds range A at tt, and the stretch limit of
2.5 uW range B at fast_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - vdd
     - vddd
     - vr
     - vth
     - Total
   * - tt
     - A
     - 0.580
     - 0.019
     - 2.093
     - 0.000
     - 2.692
   * - tt
     - B
     - 0.580
     - 0.019
     - 0.616
     - 0.000
     - 1.216
   * - slow_cold
     - A
     - 0.416
     - 0.010
     - 2.224
     - 0.000
     - 2.649
   * - slow_cold
     - B
     - 0.417
     - 0.010
     - 0.653
     - 0.000
     - 1.079
   * - fast_hot
     - A
     - 0.808
     - 0.391
     - 1.952
     - 0.000
     - 3.152
   * - fast_hot
     - B
     - 0.808
     - 0.378
     - 0.576
     - 0.000
     - 1.763

All figures are in uW. Of the vdd share, the drawn clock generator takes
0.52 uW at tt, against 0.33 uW as a schematic, from the 0.25 pF of its own
wiring (clockgen bench of the same `make datasheet`, extracted clock
generator and level-up). The wiring between the blocks in the drawn core
raises the vdd share at tt from 0.561 uW, with the estimated routing of
commit 750b7c4, to 0.580 uW. The larger compensation MIM of section 3.3
adds about 4% to the vr share. The vddd share at fast_hot is almost all
leakage of the debounce's standard cells, since power_a drew 0.016 uW and
power_b 0.013 uW from vddd there before the debounce was placed in the top
cell. A clock tree of buf_1 (commit 190e891) drew 0.339 uW and 0.326 uW
there. The power runs reset the debounce in the first precharge.

.. figure:: datasheet_power.png

   Power by supply, touched, power_a and power_b at each corner from `make
   datasheet` on commit 190e891, extracted core with the routed debounce.

8 VR input
==========

VR charges the top plate of the sampling capacitor C at the start of every
precharge and lifts its bottom plate at the start of every share phase. Each
step takes a charge C (2VR - Vx) within some tens of ns, so a period takes

    Q = 2C (2VR - Vx)

which is 40 pC in range A touched (Vx = 1.0 V), 30 pC in range A untouched,
10 pC in range B touched and 7.5 pC in range B untouched. Range A touched
takes the most charge.

At the start of the share phase the electrode pulls the top plate of C from
VR towards ground through the panel's 1 kOhm, and C carries its bottom plate
down with it. The vr pin holds only about 11 fF of wiring (the core's
extraction) and the switches' junctions on chip, so when VR cannot lift the
bottom plate as fast as the top plate falls, vr and the shared node go below
ground and forward-bias the n+ junctions of the pump switches to the
substrate. A low source resistance or a decoupling capacitor beside the pin
supplies that charge.

8.1 Current
-----------

The table below gives the charge and the average and peak current of the VR
source over the second period of the VR bench, touched throughout that
period, with VR through 1 kOhm and no decoupling (`signoff sim
signoff/cotap.toml top_vr --corner CORNER --at vr_source=1k --at
vr_decoupling=0`, and top_vr_b of benches/top/vr.toml for range B). The runs
simulate the whole circuit of commit 190e891 with the extracted core and
are recorded in the VR interface runs on the extracted core. The charge
lies above 2C (2VR - Vx) because of the bank's corner and the top-plate
parasitics, and it follows the MIM corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - charge per period, range A touched
     - 42.6
     - 45.2
     - 39.7
     - pC
   * - average current, range A touched
     - 1.395
     - 1.482
     - 1.301
     - uA
   * - peak current, range A, 1 kOhm, no decoupling
     - 528
     - 484
     - 558
     - uA
   * - charge per period, range B touched
     - 12.5
     - 13.3
     - 11.7
     - pC
   * - average current, range B touched
     - 0.410
     - 0.435
     - 0.384
     - uA
   * - peak current, range B, 1 kOhm, no decoupling
     - 525
     - 481
     - 555
     - uA

The peak is the largest current of the source over the period. It is set by
the source resistance and the switches in series with it rather than by C,
so it is about the same in both ranges. A decoupling capacitor
takes the peak from the source.

8.2 Source resistance and decoupling
------------------------------------

VR must come through at most 5 kOhm with no decoupling, or through at most
10 kOhm with at least 2.2 pF from vr to vss beside the pin. With either,
every row of section 4 holds and both vr and the shared node stay above the
bound of -0.3 V at every corner. The shared node also stays above ground,
and so does vr except at 5 kOhm with no decoupling at fast_hot, where it
reaches -0.003 V. The table below gives the figures of the VR bench in
range A touched (`signoff sim signoff/cotap.toml top_vr --corner CORNER
--at vr_source=RS --at vr_decoupling=CDEC`), from the same whole circuit
with the extracted core. The decoupling is a plain capacitor.

.. list-table::
   :header-rows: 1

   * - Source
     - Decoupling
     - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - 3 kOhm
     - none
     - lowest voltage of vr
     - 0.427
     - 0.482
     - 0.374
     - V
   * - 3 kOhm
     - none
     - lowest voltage of the shared node
     - 0.275
     - 0.321
     - 0.235
     - V
   * - 5 kOhm
     - none
     - lowest voltage of vr
     - 0.033
     - 0.114
     - -0.003
     - V
   * - 5 kOhm
     - none
     - lowest voltage of the shared node
     - 0.067
     - 0.094
     - 0.033
     - V
   * - 10 kOhm
     - 2.2 pF
     - lowest voltage of vr
     - 0.030
     - 0.014
     - 0.049
     - V
   * - 10 kOhm
     - 2.2 pF
     - lowest voltage of the shared node
     - 0.179
     - 0.181
     - 0.170
     - V

In all of these runs the three judged decisions were right, and Vx was the
same as with 1 kOhm and no decoupling to 0.1 mV, so the separation and the
untouched error are those of section 4. At 7 kOhm with no decoupling the
rows still held, but vr fell to -0.255 V at fast_hot. At 10 kOhm with no
decoupling vr fell to -0.493 V and the shared node to -0.154 V at tt, which
fails the row on vr. top_vr of signoff/cotap.toml holds the stated limit of
10 kOhm and 2.2 pF at every corner. On the netlist before the drawn core,
vr stayed above ground at 5 kOhm at every corner (0.066 V at fast_hot), and
the margin at that value is now gone at fast_hot.

Between the steps, vr recovers with the time constant of the source
resistance and the decoupling plus C, which must be short against the half
period of 15 us for Vx to settle. A decoupling large enough to hold vr near
its average instead leaves it 1.40 uA times the source resistance below the
source in range A touched: 14 mV at 10 kOhm, and 0.14 V (9% of VR) at
100 kOhm, which alone exceeds the untouched error of 8%. These two figures
are arithmetic on the average current, and no run was made at 100 kOhm.

8.3 Power with VR from vdd
--------------------------

The power of section 7 counts VR at 1.5 V. When VR is made from vdd by a
linear regulator, the vdd side delivers the VR current at vdd, which is vdd
/ 1.5 times the power of VR (2.2 at 3.3 V). The table below gives that power
and the total with the vdd and vddd shares of section 7, from the average
currents of section 8.1. The regulator's own current is not included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - VR current
     - vdd times VR current
     - Total
   * - tt
     - A
     - 1.395
     - 4.60
     - 5.20
   * - tt
     - B
     - 0.410
     - 1.35
     - 1.95
   * - slow_cold
     - A
     - 1.482
     - 4.45
     - 4.88
   * - slow_cold
     - B
     - 0.435
     - 1.30
     - 1.73
   * - fast_hot
     - A
     - 1.301
     - 4.68
     - 5.88
   * - fast_hot
     - B
     - 0.384
     - 1.38
     - 2.57

The current is in uA and the powers in uW. With VR from a regulator on vdd,
range A exceeds the limit of 4.5 uW at every corner, and range B at fast_hot
exceeds the stretch limit of 2.5 uW. Both limits are given with VR at
1.5 V.

9 Comparator offset and noise
=============================

9.1 Offset
----------

The IP has no trim. The offset is taken by bisection to 0.1 mV with vth
fed through 1 kOhm, so kickback is included, from the 30 fixed-seed
mismatch samples of the offset bench at every corner (`make offset`, which
runs `signoff sim -j 1 signoff/cotap.toml offset --corner CORNER --samples
30`, on commit 190e891, extracted comparator). The table below gives the
mean, the sigma and mean -+ 3 sigma against the limit of 30 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean -+ 3 sigma
   * - tt
     - 0.17 mV
     - 2.60 mV
     - -7.62, +7.96 mV
   * - slow_cold
     - -0.21 mV
     - 2.35 mV
     - -7.25, +6.83 mV
   * - fast_hot
     - 0.81 mV
     - 2.91 mV
     - -7.91, +9.54 mV

The figure below gives the samples at tt.

.. figure:: datasheet_offset.png

   Offset of 30 mismatch samples at tt, offset bench of `make datasheet` on
   commit 190e891, extracted comparator.

9.2 Noise of a decision
-----------------------

The noise figures of this section are an estimate, since ngspice has no
periodic noise analysis and its devices are silent in transient. The noise
bench (`signoff sim -j 1 benches/datasheet/datasheet.toml noise --corner
CORNER` in `make datasheet` on commit 190e891, extracted comparator) holds
the strobe high at the operating point with both inputs at 1.25 V, so the
tail and the input pair conduct and the latch sits balanced.
It runs .noise from 1 Hz to the bandwidth 1/(2 Tint) that the integration
time Tint sets, and refers the noise at the integrating nodes dinp and dinn
to the input. Tint is taken from a transient of the same deck, from the
strobe's rising edge to the first latch node at 10% of vdd. The latch
devices conduct in this state, although they are off while the pair
integrates, so the comparator figure is on the high side. The sampled noise
of the shared node, kT/(C + Cp) at the nominal C and Cp, is added in power.
The resistor on the Vx input is noiseless in the bench to avoid counting that
part twice, and the vth source resistance stays. The table below gives the
estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - integration time Tint
     - 5.13
     - 6.26
     - 4.67
     - ns
   * - noise bandwidth 1/(2 Tint)
     - 97.4
     - 79.9
     - 107.0
     - MHz
   * - comparator, input-referred, 1 Hz to the bandwidth
     - 577
     - 423
     - 692
     - uV rms
   * - kT/(C + Cp), range A untouched (20 pF)
     - 14.4
     - 12.7
     - 15.7
     - uV rms
   * - kT/(C + Cp), range A touched (30 pF)
     - 11.8
     - 10.4
     - 12.8
     - uV rms
   * - kT/(C + Cp), range B untouched (5 pF)
     - 28.8
     - 25.4
     - 31.5
     - uV rms
   * - kT/(C + Cp), range B touched (7.5 pF)
     - 23.5
     - 20.7
     - 25.7
     - uV rms
   * - noise of a decision, range A untouched
     - 577.5
     - 423.4
     - 692.4
     - uV rms
   * - noise of a decision, range A touched
     - 577.5
     - 423.3
     - 692.4
     - uV rms
   * - noise of a decision, range B untouched
     - 578.1
     - 423.9
     - 693.0
     - uV rms
   * - noise of a decision, range B touched
     - 577.8
     - 423.7
     - 692.7
     - uV rms

At every corner the input pair gives 62% of the comparator's noise power and
the latch devices 38%, from the noise contributions that the bench writes.
ngspice's own integration of the same run, generator by generator, agrees
with the integral of the spectrum within 1%. The spectrum rises towards the
band edge, so the figure follows Tint closely. The estimate lies far below
the overdrive of at least 150 mV that the
comparator sees at every corner (range B touched at slow_cold, section 4).

10 Debounce
===========

The debounce samples raw at the falling clock edge, half a period after the
decision. It sets touch after four consecutive touched decisions and clears
it after four consecutive untouched ones. A decision that agrees with touch
restarts the count. The table below gives the timing of the flag, with k the
first decision of a new state at the rising edge kT.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - decision taken, raw valid
     - kT plus raw valid (section 6)
   * - decision sampled by the debounce
     - kT + T/2
   * - touch set after the first touched decision
     - (k + 3)T + T/2
   * - touch cleared after the first untouched decision
     - (k + 3)T + T/2
   * - rst_n low
     - touch and count cleared at once, without clk

A touch that lasts fewer than four decisions leaves touch low, and so a
release of fewer than four decisions leaves it high.

range_a is asynchronous to clk. The range latch of the clock generator is
transparent while clk is high, so a change reaches the capacitor bank inside
the precharge in which it arrives, or in the next one. The debounce samples
range_a at every rising clock edge. The decision taken at the edge that first
sees the change used either the old capacitor or a precharge that the change
cut short, so that decision is skipped and the count restarts. touch keeps
its state through the change. After a change caught at kT the first counted
decision is at (k + 1)T, and touch can change no earlier than (k + 4)T + T/2.
After a reset the range register starts in range B, so a reset released in
range A also skips the first decision.

The table below lists the figures of the debounce from the logic bench
(`signoff sim -j 1 signoff/cotap.toml logic`) and from the stock flow that
`make layout` ran, both on commit 190e891.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - failed checks of the self-checking bench around the model
     - 0
     - 0 of 365
     - logic, Icarus
   * - outputs unknown after reset
     - 0
     - 0
     - logic, Icarus
   * - worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 94.53 ns
     - flow, routed debounce
   * - worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.173 ns
     - flow, routed debounce
   * - detailed routing violations
     - 0
     - 0
     - flow, routed debounce

The worst setup path is the 100 ns bound that the constraints put on the
asynchronous inputs rst_n and range_a. The clocked paths run between the two
clock edges, so they keep about 15 us of slack. The slacks come from the
platform's Liberty of the stock flow (revision 0.1.3), one corner at a time.
The routed debounce holds 25 standard cells and 150 fill cells on a 40 um
square, with a power ring of its own.

11 Views delivered
==================

11.1 Files
----------

The table below lists the views of the IP. The GDS, LEF and extracted
netlists are built from the project's sources and are not kept in the
repository.

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - Made by
   * - SPICE subcircuits of every block, the analog core and the top cell
     - spice/
     - written by hand
   * - top cell with the debounce's RTL in Icarus (d_cosim), for mixed-level
       simulation
     - benches/top/cotap_cosim.spice, image in build/cosim/
     - written by hand, image by `make cosim`
   * - Magic layout scripts of every analog block, of the analog core and of
       the macro
     - layout/
     - written by hand
   * - GDS of the macro cotap (analog core and routed debounce)
     - build/layout/cotap.gds
     - `make layout` (layout/cotap.tcl)
   * - GDS of the analog core cotap_core
     - build/layout/cotap_core.gds
     - `make layout` (layout/cotap.tcl)
   * - GDS of each analog block
     - build/layout/CELL.gds
     - `make layout` (layout/CELL.tcl)
   * - LEF of the macro
     - build/layout/cotap.lef
     - `make layout` (layout/cotap.tcl)
   * - extracted netlist of the analog core
     - build/extracted/cotap_core.spice
     - `signoff extract signoff/cotap.toml cotap_core`
   * - extracted netlist of the macro
     - build/extracted/cotap.spice
     - `signoff extract signoff/cotap_macro.toml cotap`
   * - extracted netlists of the analog blocks
     - build/extracted/CELL.spice
     - `signoff extract signoff/CELL.toml CELL`
   * - real-number model of the converter and comparator
     - model/cotap_model.sv
     - written by hand
   * - debounce RTL
     - rtl/cotap_debounce.sv
     - written by hand
   * - routed debounce, as a SPICE subcircuit of kit standard cells
     - spice/cotap_debounce.spice
     - `make flow` (stock OpenROAD flow, flow/netlist.tcl)
   * - routed debounce, database and GDS
     - build/flow/results/ihp-sg13g2/cotap_debounce/base/ (6_final.odb,
       6_final.gds)
     - `make flow`, which `make layout` runs first when the GDS is missing

Whole-circuit runs of these netlists in ngspice need the options of every
whole-circuit run in this datasheet, method=gear reltol=1e-5 trtol=1
noopiter, and for the extracted macro rshunt=1e12 as well, a 1 TOhm path to
ground for the nets of its flat extraction that only coupling capacitors
join to the rest. At looser tolerances ngspice can accept a time step in
which the comparator's output latch or a debounce register changes state
with no input moving it, so a decision or the flag comes out wrong in
simulation.

11.2 Macro layout
-----------------

The macro cotap places the analog core and the routed debounce's GDS in one
cell. Its LEF (build/layout/cotap.lef of commit f3f4f2b) gives a size of
171.80 um by 172.00 um, 29,550 um2, and covers the GDS, whose bounding box
is 171.80 um by 171.90 um, 29,532 um2 (cotap.area_um2 of `signoff run
signoff/cotap_macro.toml --only drc,lvs,lef`, which passed DRC, LVS and the
LEF check). Each pin gives its direction and use, and the rest of the macro
is one obstruction on every layer up to TopMetal1.

The table below gives the pins of the LEF, each with its layer, the edge
that it leaves by and the centre of its end at that edge, in um from the
lower-left corner of the LEF's size box. Every pin ends on the boundary.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - x (um)
     - y (um)
   * - vdd
     - Metal2
     - south
     - 2.80
     - 0.00
   * - vss
     - Metal2
     - south
     - 0.90
     - 0.00
   * - vddd
     - Metal3
     - east
     - 171.80
     - 38.92
   * - vr
     - Metal4
     - west
     - 0.00
     - 100.45
   * - vth
     - Metal3
     - west
     - 0.00
     - 72.22
   * - pad
     - Metal3
     - west
     - 0.00
     - 102.75
   * - clk
     - Metal3
     - east
     - 171.80
     - 9.76
   * - range_a
     - Metal3
     - east
     - 171.80
     - 14.80
   * - raw
     - Metal3
     - east
     - 171.80
     - 19.84
   * - rst_n
     - Metal3
     - east
     - 171.80
     - 24.88
   * - touch
     - Metal3
     - east
     - 171.80
     - 29.92

The figure below shows the macro's drawn layers.

.. figure:: cotap.png

   The macro cotap of commit f3f4f2b (build/layout/cotap.gds from `make
   layout`, drawn by layout/render.py). The capacitor bank fills the upper
   half, with the compensation MIM and the pump in its west column. The
   comparator lies under the bank, the level shifters under the
   comparator's vth MIMs at its east end, and the clock generator along the
   bottom. The routed debounce takes the south-east corner.

12 Model
========

cotap_model carries Vx as a real and the decision as logic, with the range
latch and its precharge delay, and instantiates the debounce RTL. It is
instantiated as below, here with the parameters of tt from its
characterisation (the table at the end of this section).

::

    cotap_model #(
        .c_a (10.719e-12), .c_b (3.1859e-12),
        .c_top_a (0.0735e-12), .c_top_b (0.0400e-12), .c_pad (0.6908e-12),
        .q_a (-11.19e-15), .q_b (-10.03e-15), .v_trip (-0.05e-3)
    ) readout (
        .vr (vr), .vth (vth), .cp (cp), .clk (clk), .range_a (range_a),
        .rst_n (rst_n), .vx (vx), .raw (raw), .touch (touch)
    );

Vx in the share phase is ((C + c_top) VR + q + C VR) / (C + c_top + c_pad +
Cp) for the selected range, and raw follows the comparison with vth + v_trip
t_raw after the rising clock edge. A share that follows no precharge of at
least t_settle in the selected range gives an unknown raw. The table below
lists the parameters with their defaults.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
     - Meaning
   * - c_a
     - 10.0e-12
     - F
     - bank of range A
   * - c_b
     - 2.5e-12
     - F
     - bank of range B
   * - c_top_a, c_top_b
     - 0.30e-12
     - F
     - parasitic of the shared node, precharged with C, in each range
   * - c_pad
     - 0.30e-12
     - F
     - pad side of the shared node
   * - q_a, q_b
     - 0
     - C
     - charge that the switches leave on the shared node in each share
   * - v_trip
     - 0
     - V
     - comparator trip point above vth
   * - t_settle
     - 2.0e-6
     - s
     - precharge that a newly selected capacitor needs
   * - t_raw
     - 50e-9
     - s
     - raw after the rising clock edge

The model bench (`signoff sim signoff/cotap.toml model --corner CORNER --out
DIR`) derives the parameters from block runs at the corner, writes them to
DIR/spec/model/CORNER/cotap_model.params and compares the model's Vx with
short whole-circuit runs in both ranges and both states. Its block runs
take the drawn pump, bank and comparator, each extracted alone, and its
whole-circuit runs take the extracted core. The table below gives its results
in `make datasheet` on commit 190e891 (build/datasheet/model_CORNER).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - c_a (pF)
     -
     - 10.719
     - 11.777
     - 9.659
   * - c_b (pF)
     -
     - 3.186
     - 3.500
     - 2.872
   * - c_top_a, c_top_b (pF)
     -
     - 0.074, 0.040
     - 0.071, 0.038
     - 0.095, 0.061
   * - c_pad (pF)
     -
     - 0.691
     - 0.695
     - 0.686
   * - q_a, q_b (fC)
     -
     - -11.2, -10.0
     - -4.4, -3.5
     - -5.2, -4.6
   * - v_trip (mV)
     -
     - -0.05
     - -0.55
     - 0.74
   * - largest Vx error against the transistors (%)
     - at most 3
     - 0.02
     - 0.02
     - 0.03

c_b holds the 0.664 pF MIM that compensates the pad cell, and c_pad the
pad cell's ESD devices and extracted wiring. The largest error falls in
range B at every corner (touched at tt, untouched at slow_cold and
fast_hot). The errors of 0.14% to 0.17% that the same bench gave on the
netlist with estimated routing fell to these figures once the whole-circuit
runs took the drawn core. The parameters
describe the IP with the kit's analog pad cell on pad, since its capacitance
is part of c_pad.

13 Making the datasheet
=======================

`make datasheet` makes every run behind the curves into build/datasheet/,
one --out folder a run, draws the curves with gnuplot and copies them to
doc/. It installs gnuplot-nox from Debian when gnuplot is missing, and it
fails when the model bench has written no parameters at any corner. The
sweep comes from `make sweep`. A run is kept while its log stays in
build/datasheet/, so removing the folder makes every run again. On commit
190e891, `make -j 2 datasheet` with every run to make took 33 minutes of
wall time and 70 minutes of CPU time, and `make offset` for the two other
corners 6 minutes and 12 CPU minutes. The table below lists the files.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - doc/datasheet_transfer.png
     - Vx against Cp, sweep points and model lines
   * - doc/datasheet_timing.png
     - shared node and raw over top_a at tt
   * - doc/datasheet_power.png
     - power by supply at every corner
   * - doc/datasheet_offset.png
     - offset histogram of 30 samples
   * - doc/cotap.png
     - layout of the macro, drawn from build/layout/cotap.gds by
       `$PYTHON_EXE layout/render.py build/layout/cotap.gds doc/cotap.png`
       (not part of `make datasheet`)
   * - benches/datasheet/noise.sp, benches/datasheet/noise.tcl
     - noise bench and its estimate
   * - benches/datasheet/datasheet.toml
     - configuration of the noise bench
   * - benches/datasheet/datasheet.tcl
     - tables of the runs for the curves
   * - benches/model/model_curve.sv
     - model sweep over Cp for the transfer curve
   * - benches/datasheet/datasheet_*.gp
     - gnuplot scripts of the curves
