# COTAP

COTAP is a capacitive touch-key readout IP for a low-power microcontroller in IHP SG13G2. It turns the capacitance of one electrode into a raw touch decision once every period of a 32.768 kHz clock, with two programmable electrode ranges, and draws less than 4.5 uW.

The front end is a switched-capacitor charge-sharing converter. During the precharge phase p1 the sampling capacitor C is charged to VR with its bottom plate grounded and the electrode Cp is discharged. During the share phase p2 the bottom plate of C is lifted to VR and its top plate shares charge with the electrode, so the shared node settles at

    Vx = 2 VR C / (C + Cp)

which is 1.5 V untouched and 1.0 V when a touch doubles Cp. A StrongARM comparator with an sg13_hv PMOS input pair compares Vx with VTH (1.25 V) at the end of every share phase. The converter has no amplifier and no bias current, so the only static current is leakage.

```
           vddd (1.2 V)           |                 vdd (3.3 V)
                                  |
  clk ------+------> [levelup] ------> [clockgen] --p1,p2,strobe--> [pump] <--> pad --1k-- Cp
            |                     |        ^    \--range------------> |  top,bot,sec
  range_a --+------> [levelup] ------------/                         [capbank]
            |                     |                                   | top = Vx
            v                     |                      vth -----> [comparator] <-- strobe
  rst_n --> [debounce] <-- raw <-- [leveldown] <---------- dec -------/
                |
                +--> touch
```

The debounce is not built yet, so rst_n and touch are not connected inside the top cell.

The pump switches, the capacitor bank and the comparator are drawn in Magic from the kit's device generators (layout/), and every whole-circuit bench simulates their extraction. The clock generator and the level shifters are simulated from their schematics. The electrode pin sits on the kit's analog pad cell (sg13g2_IOPadAnalog) in every whole-circuit and power bench, and a 0.24 pF MIM beside the bank compensates its capacitance.

## 1 Results

The figures below come from `signoff run signoff/cotap.toml`, which simulates the extracted pump, bank and comparator with the schematic clock generator, level shifters and wire loads of the routing between blocks, at reltol 1e-5. The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, passives wcs) and fast_hot (ff, 3.6 V, 85 C, passives bcs). The sign-off run holds power_a at tt and power_b at fast_hot, as the specification's limits do; the power at the other corners comes from `signoff sim signoff/cotap.toml power_a --corner CORNER` (and power_b) on the same netlist. The offset at slow_cold and fast_hot comes from 30 mismatch samples of the extracted comparator run from decks outside the sign-off command, which takes its 30 samples at tt. The table below lists the specification's figures.

| Figure | Limit | tt | slow_cold | fast_hot | Run, source |
|---|---|---|---|---|---|
| raw decisions right, range A | 10 of 10 | 10 | 10 | 10 | top_a, extracted |
| raw decisions right, range B | 10 of 10 | 10 | 10 | 10 | top_b, extracted |
| Vx separation, range A | >= 0.40 V | 0.490 V | 0.496 V | 0.481 V | top_a, extracted |
| Vx separation, range B | >= 0.40 V | 0.462 V | 0.468 V | 0.454 V | top_b, extracted |
| untouched Vx error, range A | +-8 % | +0.29 % | +4.95 % | -4.81 % | top_a, extracted |
| untouched Vx error, range B | +-8 % | -0.09 % | +4.52 % | -5.02 % | top_b, extracted |
| lowest voltage of top, range A | >= -0.3 V | 0.678 V | 0.720 V | 0.641 V | top_a, extracted |
| lowest voltage of top, range B | >= -0.3 V | 0.716 V | 0.759 V | 0.681 V | top_b, extracted |
| comparator offset, mean -+ 3 sigma of 30 samples | +-30 mV | -7.62 mV, +7.98 mV | -7.25 mV, +6.87 mV | -7.95 mV, +9.55 mV | offset, extracted comparator |
| total power, range A, touched | <= 4.5 uW at tt | 2.38 uW | 2.42 uW | 2.40 uW | power_a, extracted |
| total power, range B, touched | <= 2.5 uW at fast_hot (stretch) | 0.90 uW | 0.84 uW | 1.03 uW | power_b, extracted |

signoff prints these rows as met on the schematic, because the clock generator, the level shifters and the pad cell have no drawn layout. The core that the specification holds on its extraction (pump, bank and comparator) is extracted in every run.

The project's own rows hold the repairs of the first review at every corner. The table below gives their figures from the same sign-off run, apart from the charge left on the shared node, which comes from `signoff run signoff/cotap_pump.toml`.

| Figure | Row | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| vdd current with vddd at 0 V | <= 1 uA | 0.1 nA | 0.03 nA | 5.6 nA | vddd_off, extracted |
| vdd-side nets left between 10% and 90% of vdd | 0 | 0 | 0 | 0 | vddd_off, extracted |
| strobe pulse from the rising clk edge | >= 30 ns | 81 ns | 94 ns | 62 ns | clockgen, schematic |
| strobe fall before p2 opens | >= 20 ns | 74 ns | 59 ns | 88 ns | clockgen, schematic |
| charge left on the shared node, range B | +-35 fC | 0.26 fC | 0.21 fC | 0.39 fC | pump_charge of cotap_pump.toml, extracted pump with schematic bank and comparator |
| LU.b and wide-line spacing violations, drawn blocks | 0 | 0 | | | rules, drawn GDS |

`make sweep` runs the whole circuit at eight electrode values from 0.5 C to 3 C in each range at every corner. The touch threshold falls at 14.27 pF (range A) and 3.62 pF (range B) at tt, between 12.83 and 15.74 pF and between 3.26 and 4.03 pF over the corners (design notes, section 5).

## 2 Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the specification from the benches in benches/ at every corner, runs the mismatch samples and plants the faults of signoff/cotap.toml. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet are listed with their reasons in signoff/pending, which every run prints.

## 3 Use

The table below lists the commands.

| Command | What it does |
|---|---|
| `make sim` | runs top_a and power_a at tt and prints the decisions, Vx and the power of every supply |
| `make logic` | runs the Icarus benches of the debounce around the model and prints failures and unknown_outputs |
| `make layout` | runs the Magic script of each drawn block into build/layout/ |
| `make pictures` | renders each drawn block into build/doc/ with KLayout |
| `make sweep` | runs the electrode sweep of each range at every corner and prints the touch threshold |
| `make flow` | runs the debounce through the stock OpenROAD flow into build/flow/, prints its slacks and route violations, writes its routed subcircuit and simulates it at tt |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, once and outside CI |
| `make datasheet` | makes the runs behind the datasheet's curves into build/datasheet/ and draws the curves into doc/ with gnuplot, which it installs from Debian when missing |
| `make test` | builds the layouts, runs the project's own tests, then `signoff run` on each configuration in signoff/, and ends with a line 'N passed, N failed' |

They need ngspice, Magic, tclsh, make, the IHP SG13G2 kit under PDK_ROOT, `signoff`, and a Python with KLayout's module in PYTHON_EXE for the rule script and the pictures. The continuous integration script .ci/run installs the Debian packages that are missing and calls `make test`.

Every bench that holds the kit's antenna diode (the pad cell and the comparator's inn carry one) sets the transit time and series resistance of its darea and dperim models to zero with altermod, since the diode is only reverse biased here and both stopped runs (design notes 1.10).

## 4 Files

The table below lists the folders.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top cell cotap with the wire loads of the routing between blocks |
| spice/cotap_debounce.spice | the routed debounce as kit standard cells, generated by flow/netlist.tcl from the stock flow's routed database (`make flow` rebuilds it) |
| layout/ | one Magic script a drawn block, the rule script (LU.b and wide-line spacing) and the picture script |
| benches/ | ngspice decks of the sign-off benches and of the block benches, and figures.tcl, which reads the top and power tables |
| signoff/ | the sign-off configurations (the whole circuit and each drawn block), the locked limits and the pending list |
| tests/ | tests of the project's own measurements, their cases and the planted faults |
| doc/ | design review table, design notes, the pictures of the drawn blocks, and the datasheet with its curves |
