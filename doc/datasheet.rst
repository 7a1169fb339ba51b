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

The touch output and rst_n belong to the debounce, whose routed netlist is
in the top cell beside the analog core. The whole-circuit runs whose
question is analog take the debounce's RTL in Icarus behind the same kit
cells on its pins, and those on the debounce's own transistors (the power,
the 40% clock and the logic supply off) take the routed netlist.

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
0.671 pF beside its fixed section, which matches the capacitance that the
pad side takes in the share phase: the pad cell's ESD devices (0.2 to
0.27 pF over the swing), its pad metal and wiring (0.421 pF on the bond pad
and 0.010 pF on the core side, from a Magic extraction of the kit's layout
by `make padcell`), the switch junctions on pad and the 10 fF of routing
that the top cell estimates. Any capacitance from the pad cell to the pin
beyond these is left uncompensated. It lowers the untouched Vx and the
separation, and range B at fast_hot has the least margin. From the
figures of top_b at fast_hot (separation 0.411 V, untouched error -5.03%,
`signoff run signoff/cotap.toml`) and the charge balance of section 12, a
further 0.095 pF takes the separation to its limit of 0.40 V, and 0.18 pF
takes the untouched error to -8%. The route from the pad cell to the pin
must therefore add less than 0.09 pF. These two figures are arithmetic on
the sign-off figures, not a simulation.

With a compensated pad capacitance P the separation is VR C / (3C + 2P),
about 0.42 V in range B with P near 0.67 pF, so the stretch separation of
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
nominal C. The table below gives the figures of `signoff run
signoff/cotap.toml` in the CI run of commit 750b7c4, which simulates the
extracted pump, capacitor bank, comparator, clock generator and level
shifters, the routed debounce as kit standard cells, the kit's pad cell with
its extracted wiring (section 3.3) and the estimated routing between the
blocks.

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
     - 1.504
     - 1.574
     - 1.428
     - V
   * - Vx touched, range A
     -
     - 1.028
     - 1.092
     - 0.960
     - V
   * - Vx untouched, range B
     -
     - 1.499
     - 1.568
     - 1.425
     - V
   * - Vx touched, range B
     -
     - 1.081
     - 1.146
     - 1.013
     - V
   * - Vx separation, range A
     - at least 0.40
     - 0.476
     - 0.482
     - 0.468
     - V
   * - Vx separation, range B
     - at least 0.40
     - 0.418
     - 0.422
     - 0.411
     - V
   * - untouched Vx error, range A
     - within 8
     - +0.28
     - +4.94
     - -4.82
     - %
   * - untouched Vx error, range B
     - within 8
     - -0.06
     - +4.56
     - -5.03
     - %
   * - lowest voltage of the shared node, range A
     - at least -0.3
     - 0.678
     - 0.720
     - 0.641
     - V
   * - lowest voltage of the shared node, range B
     - at least -0.3
     - 0.721
     - 0.760
     - 0.687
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
     - 3.14
     - uW
   * - total power, range B, touched
     - at most 2.5 at fast_hot (stretch)
     - 1.20
     - 1.08
     - 1.75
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
     - 0.10
     - 0.03
     - 5.6
     - nA

The offset at tt comes from the 30 fixed-seed mismatch samples of the
sign-off run, and those at slow_cold and fast_hot from `make offset`
(section 9.1) on the same netlist. The power
rows come from the power runs of section 7. The Vx separation meets the
stretch limit of 0.45 V at every corner in range A and misses it in range B
(section 3.3).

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

   Vx against Cp. Points: `make sweep`, extracted core. Lines: the model
   (model_curve in Icarus), parameters of the model bench at each corner.
   Both on the netlist of commit 15cdfaa, with the 0.24 pF compensation and
   the pad cell without its wiring; the figure was not drawn again, and the
   thresholds in the table below come from the sweep of commit 750b7c4.

The touch threshold is the electrode capacitance at which Vx crosses VTH,
interpolated between the two sweep points around it, where the decision
flips as well. Vx equals VTH at Cp = 1.4 C + 0.4 P, where P is the
compensated pad capacitance of section 3.3, so the design value is 14.27 pF
in range A and 3.77 pF in range B. The table below gives the threshold from
`make sweep` on the netlist of commit 750b7c4 (extracted blocks, routed
debounce), which the sweep of commit 5657b8a (extracted blocks, debounce
RTL) gave again to the digits below.

.. list-table::
   :header-rows: 1

   * - Range
     - tt
     - slow_cold
     - fast_hot
     - Design
   * - A (C = 10 pF)
     - 14.43 pF
     - 16.00 pF
     - 12.96 pF
     - 14.27 pF
   * - B (C = 2.5 pF)
     - 3.79 pF
     - 4.27 pF
     - 3.37 pF
     - 3.77 pF

The spread follows the MIM corners, since VTH is a fixed voltage and Vx
scales with C against the electrode. An electrode must therefore rise by more
than 60% (range A) or 71% (range B) of C above its untouched value to be
called touched at every corner.

6 Timing
========

Each clock period T of 30.52 us holds one precharge (clk high) and one share
phase (clk low). The rising clock edge raises the comparator strobe, and the
share switches open only after the comparator has resolved and returned to
reset. The table below gives the timing at each corner, from the CI run of
commit 750b7c4. The dead times come from the clockgen_dead bench of
signoff/cotap_clockgen.toml and the strobe figures from the clockgen bench
of signoff/cotap.toml, both on the extracted clock generator and level-up.
The resolve time comes from the resolve bench of
signoff/cotap_comparator.toml at 50 mV of overdrive (extracted comparator).
Raw valid is the delay from the middle of the clock edge to raw at half of
vddd, at the first touched (2T) and first untouched (8T) decision of top_a
of the same sign-off run (extracted blocks).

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
     - 8.76
     - 9.71
     - 8.33
     - ns
   * - raw valid after the rising clk edge, later of rise and fall
     - at most 200
     - 10.49
     - 12.41
     - 9.54
     - ns

The figure below shows the shared node, raw and touch over the top_a run at
tt. The bench starts in range B and changes to range A inside the first
precharge, so raw before the first decision at T holds whatever the
operating point left in the output latch. touch rises at the 5.5T sample and
falls at the 11.5T sample, four decisions after each step of the electrode.

.. figure:: datasheet_timing.png

   top node, raw and touch against time in clock periods, top_a at tt,
   extracted core with the routed debounce and the schematic clock
   generator and level shifters (the netlist of commit 15cdfaa; the figure
   was not drawn again). The shaded band is the touch.

7 Power
=======

The VR source delivers 2C (2VR - Vx) of charge each period, which is most of
the power in range A. The table below gives the power of every supply with
the electrode touched throughout, over periods 2 to 4 of power_a and power_b
(`signoff sim signoff/cotap.toml power_a power_b --corner CORNER` on the
netlist of commit 750b7c4, extracted blocks). The limit of 4.5 uW holds
range A at tt, and the stretch limit of 2.5 uW range B at fast_hot.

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
     - 0.561
     - 0.019
     - 2.109
     - 0.000
     - 2.689
   * - tt
     - B
     - 0.556
     - 0.020
     - 0.628
     - 0.000
     - 1.204
   * - slow_cold
     - A
     - 0.400
     - 0.010
     - 2.240
     - 0.000
     - 2.650
   * - slow_cold
     - B
     - 0.401
     - 0.010
     - 0.665
     - 0.000
     - 1.076
   * - fast_hot
     - A
     - 0.788
     - 0.387
     - 1.968
     - 0.000
     - 3.144
   * - fast_hot
     - B
     - 0.781
     - 0.378
     - 0.588
     - 0.000
     - 1.748

All figures are in uW. Of the vdd share, the drawn clock generator takes
0.52 uW at tt, against 0.33 uW as a schematic, from the 0.25 pF of its own
wiring (clockgen bench of the same sign-off run, extracted clock generator
and level-up). The
larger compensation MIM of section 3.3 adds about 4% to the vr share. The vddd
share at fast_hot is almost all leakage of the debounce's standard cells,
since power_a drew 0.016 uW and power_b 0.013 uW from vddd there before the
debounce was placed in the top cell. The power runs reset the debounce in
the first precharge.

.. figure:: datasheet_power.png

   Power by supply, touched, power_a and power_b at each corner, extracted
   core with the schematic clock generator and level shifters (the netlist
   of commit 15cdfaa; the figure was not drawn again).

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
down with it. The vr pin holds only about 20 fF of wiring and the switches'
junctions on chip, so when VR cannot lift the bottom plate as fast as the
top plate falls, vr and the shared node go below ground and forward-bias the
n+ junctions of the pump switches to the substrate. A low source resistance
or a decoupling capacitor beside the pin supplies that charge.

8.1 Current
-----------

The table below gives the charge and the average and peak current of the VR
source over the second period of the VR bench, touched throughout that
period, with VR through 1 kOhm and no decoupling (`signoff sim
signoff/cotap.toml top_vr --corner CORNER --at vr_source=1k --at
vr_decoupling=0`, and top_vr_b of benches/top/vr.toml for range B). The runs
simulate the whole circuit with the extracted pump, capacitor bank and
comparator and the schematic clock generator and level shifters, on the
netlist before the pad cell's wiring and the drawn clock generator and level
shifters came in (runs/vr_interface.md). The sign-off run's figures of the
VR bench at the stated limit are in README.md. The charge lies above 2C (2VR - Vx) because of
the bank's corner and the top-plate parasitics, and it follows the MIM
corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - charge per period, range A touched
     - 41.4
     - 44.0
     - 38.7
     - pC
   * - average current, range A touched
     - 1.358
     - 1.443
     - 1.267
     - uA
   * - peak current, range A, 1 kOhm, no decoupling
     - 612
     - 570
     - 637
     - uA
   * - charge per period, range B touched
     - 11.4
     - 12.0
     - 10.6
     - pC
   * - average current, range B touched
     - 0.372
     - 0.395
     - 0.348
     - uA
   * - peak current, range B, 1 kOhm, no decoupling
     - 611
     - 569
     - 636
     - uA

The peak is the largest current of the source over the period. It is set by
the source resistance and the switches in series with it rather than by C,
so it is about the same in both ranges. A decoupling capacitor
takes the peak from the source.

8.2 Source resistance and decoupling
------------------------------------

VR must come through at most 5 kOhm with no decoupling, or through at most
10 kOhm with at least 2.2 pF from vr to vss beside the pin. Both keep vr and
the shared node above ground at every corner, and every row of section 4
holds. The table below gives the figures of the VR bench in range A touched
(`signoff sim signoff/cotap.toml top_vr --corner CORNER --at vr_source=RS
--at vr_decoupling=CDEC`), from the same schematic-level whole circuit with
the extracted pump, bank and comparator. The decoupling is a plain
capacitor.

.. list-table::
   :header-rows: 1

   * - Source
     - Decoupling
     - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - 5 kOhm
     - none
     - lowest voltage of vr
     - 0.094
     - 0.161
     - 0.066
     - V
   * - 5 kOhm
     - none
     - lowest voltage of the shared node
     - 0.098
     - 0.122
     - 0.065
     - V
   * - 10 kOhm
     - 2.2 pF
     - lowest voltage of vr
     - 0.055
     - 0.041
     - 0.074
     - V
   * - 10 kOhm
     - 2.2 pF
     - lowest voltage of the shared node
     - 0.191
     - 0.192
     - 0.182
     - V

In all of these runs the three judged decisions were right, and Vx was the
same as with 1 kOhm and no decoupling to 0.1 mV, so the separation and the
untouched error are those of section 4. At 7 kOhm with no decoupling the
rows still held, but vr fell to -0.19 V at fast_hot. At 10 kOhm with no
decoupling vr fell to -0.44 V and the shared node to -0.13 V at tt, which
fails the row on vr. top_vr of signoff/cotap.toml holds the stated limit of
10 kOhm and 2.2 pF at every corner.

Between the steps, vr recovers with the time constant of the source
resistance and the decoupling plus C, which must be short against the half
period of 15 us for Vx to settle. A decoupling large enough to hold vr near
its average instead leaves it 1.36 uA times the source resistance below the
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
     - 1.358
     - 4.48
     - 4.84
   * - tt
     - B
     - 0.372
     - 1.23
     - 1.59
   * - slow_cold
     - A
     - 1.443
     - 4.33
     - 4.59
   * - slow_cold
     - B
     - 0.395
     - 1.18
     - 1.44
   * - fast_hot
     - A
     - 1.267
     - 4.56
     - 5.44
   * - fast_hot
     - B
     - 0.348
     - 1.25
     - 2.12

The current is in uA and the powers in uW. With VR from a regulator on vdd,
range A exceeds the limit of 4.5 uW at tt, which is given with VR at 1.5 V.

9 Comparator offset and noise
=============================

9.1 Offset
----------

The IP has no trim. The offset is taken by bisection to 0.1 mV with vth
fed through 1 kOhm, so kickback is included, from the 30 fixed-seed
mismatch samples of the offset bench at every corner (`make offset`, which
runs `signoff sim signoff/cotap.toml offset --corner CORNER --samples 30`,
on the netlist of commit 750b7c4, extracted comparator). The table below
gives the mean, the sigma and mean -+ 3 sigma against the limit of 30 mV.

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

   Offset of 30 mismatch samples at tt, offset bench, extracted comparator
   (the netlist of commit 15cdfaa; the figure was not drawn again).

9.2 Noise of a decision
-----------------------

The noise figures of this section are an estimate, since ngspice has no
periodic noise analysis and its devices are silent in transient. The noise
bench (`signoff sim benches/datasheet/datasheet.toml noise --corner CORNER`, extracted
comparator) holds the strobe high at the operating point with both inputs at
1.25 V, so the tail and the input pair conduct and the latch sits balanced.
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
     - 97.5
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

The table below lists the figures of the debounce from the logic and flow
benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - failed checks of the self-checking bench around the model
     - 0
     - 0 of 362
     - logic, Icarus
   * - outputs unknown after reset
     - 0
     - 0
     - logic, Icarus
   * - worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 94.50 ns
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
The routed debounce holds 25 standard cells and 3077 fill cells.

11 Views delivered
==================

The table below lists the views of the IP.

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
   * - Magic layout scripts of the pump, capacitor bank and comparator
     - layout/, GDS in build/layout/
     - `make layout`
   * - extracted netlists of the drawn blocks
     - build/extracted/CELL.spice
     - `signoff extract signoff/CELL.toml CELL`
   * - real-number model of the converter and comparator
     - model/cotap_model.sv
     - written by hand
   * - debounce RTL
     - rtl/cotap_debounce.sv
     - written by hand
   * - routed debounce, as a SPICE subcircuit of kit standard cells
     - spice/cotap_debounce.spice, routed database in build/flow/
     - `make flow` (stock OpenROAD flow, flow/netlist.tcl)

12 Model
========

cotap_model carries Vx as a real and the decision as logic, with the range
latch and its precharge delay, and instantiates the debounce RTL. It is
instantiated as below, here with the parameters of tt from its
characterisation (the table at the end of this section).

::

    cotap_model #(
        .c_a (10.337e-12), .c_b (2.7715e-12),
        .c_top_a (0.0788e-12), .c_top_b (0.0405e-12), .c_pad (0.2601e-12),
        .q_a (-11.30e-15), .q_b (-10.17e-15), .v_trip (-0.05e-3)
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
short whole-circuit runs in both ranges and both states. The table below
gives its results in the sign-off run of the CI run of commit 750b7c4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - c_a (pF)
     -
     - 10.769
     - 11.828
     - 9.709
   * - c_b (pF)
     -
     - 3.203
     - 3.518
     - 2.888
   * - c_top_a, c_top_b (pF)
     -
     - 0.080, 0.041
     - 0.077, 0.039
     - 0.101, 0.062
   * - c_pad (pF)
     -
     - 0.691
     - 0.695
     - 0.686
   * - q_a, q_b (fC)
     -
     - -11.3, -10.1
     - -4.5, -3.5
     - -5.1, -4.6
   * - v_trip (mV)
     -
     - -0.05
     - -0.55
     - 0.74
   * - largest Vx error against the transistors (%)
     - at most 3
     - 0.15
     - 0.17
     - 0.14

c_b holds the 0.671 pF MIM that compensates the pad cell, and c_pad the
pad cell's ESD devices and extracted wiring. The largest error
falls in range B untouched at every corner, where the routing estimates of
the top cell, which the block runs leave out, weigh most. The parameters
describe the IP with the kit's analog pad cell on pad, since its capacitance
is part of c_pad.

13 Making the datasheet
=======================

`make datasheet` makes every run behind the curves into build/datasheet/,
one --out folder a run, draws the curves with gnuplot and copies them to
doc/. It installs gnuplot-nox from Debian when gnuplot is missing, and it
fails when the model bench has written no parameters at any corner. The
sweep comes from `make sweep`. A run is kept while its log stays in
build/datasheet/, so removing the folder makes every run again. The table
below lists the files.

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
