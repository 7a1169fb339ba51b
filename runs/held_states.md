# Held states and stops of the step control

Runs of `signoff sim ... --corner tt`, one ngspice thread each, on the
netlist of commit 15cdfaa (extracted pump, bank and comparator, schematic
clock generator and level shifters, routed debounce, the kit's pad cell from
its schematic). The decks are benches/top/top_duty.sp and
benches/top/threshold_b.sp with the option shown added in the deck. Times
are wall times of one run on a loaded 8-core machine.

## Duty case

Range B, 2.5 pF joined by 2.5 pF from 1.25T to 7.25T, clk high for 0.4T
with 50 ns edges through 100 Ohm, rst_n released at 0.3T. The flag must rise
at the sample of 5.4T.

| Options                                      | Length | Decisions 1 to 8 | Flag           | Time  |
|----------------------------------------------|--------|------------------|----------------|-------|
| method=gear reltol=1e-5 noopiter (landed)    | 8.3T   | all right        | never rose     | 450 s |
| landed + trtol=1                             | 8.3T   | all right        | rose at 5.401T | 605 s |
| landed + chgtol=1e-16                        | 8.3T   | all right        | rose at 5.401T | 797 s |
| landed + trtol=1 in the option line, deck trtol=7 (duty_landed) | 5.8T | 1 to 5 right | low at 5.65T (touch_right 1) | 336 s |
| landed + trtol=1 (top_duty)                  | 5.8T   | 1 to 5 right     | rose at 5.4T (touch_right 2) | 481 s |

## Threshold case

Range B, a fixed 3.9 pF electrode through 1 kOhm, rst_n high from the
start, 6.3 periods.

| Options                                      | Result                                                                  | Time  |
|----------------------------------------------|-------------------------------------------------------------------------|-------|
| landed                                       | stopped at 183.189 us (6.0T): timestep too small, trouble with node vr  | 318 s |
| landed + trtol=1                             | finished, Vx 1.199 V, decision touched at 2T and 3T                     | 458 s |
| landed + chgtol=1e-16                        | finished, Vx 1.199 V, decision touched                                  | 601 s |
| landed + trtol=1 in the option line, deck trtol=7 (threshold_b_landed) | stopped at 183.189 us, as landed | 309 s |

The last row of each table shows that the deck's own `.option trtol=7`
restores the landed step control, so benches/top/reproducers.toml can run
both cases at the landed options after any later change.

## Routed debounce alone

The 25 cells of spice/cotap_debounce.spice with the stimulus of the duty
case (benches/blocks/debounce_hold.sp, 6 periods), one run each, about 90 s.

| Options                    | count_0_ at 5.2T | touch at 5.65T | Accepted step at 5.0005T |
|----------------------------|------------------|----------------|---------------------------|
| trtol=7 (the landed value) | 0 V (lost)       | 0 V (wrong)    | 0.32 ns, in which count_0_ and count_1_ both fell from 1.2 V to below 0.07 V |
| trtol=1                    | 1.2 V            | 1.2 V          | steps of 1 to 5 ps through the same edge, no state lost |

At trtol=7 the step that loses both registers ends 16.7 ns into the rising
clk edge, with clk at 0.37 V. The leaf clock inverters of both registers
(net7, net8) switch only at 5.00089T, 11.7 ns later, so no clock reached
the registers when they changed state.

## After the later changes

The same decks on the netlist of commit 750b7c4, with the pad cell's
wiring, the drawn clock generator and level shifters and the 200 ns tran
step, at the landed trtol of 7 set in each deck:

| Deck                 | Result                                            |
|----------------------|---------------------------------------------------|
| duty_landed          | decisions right, flag rose at 5.4T (touch_right 2) |
| threshold_b_landed   | finished, Vx 1.232 V, decision touched            |
| debounce_hold_landed | count_0_ lost by 5.2T, touch low at 5.65T (fails) |
| debounce_hold        | count_0_ held, touch high at 5.65T                |

The whole-circuit cases no longer fail at the landed trtol on this netlist.
The debounce alone, which none of the changes touch, still does.
