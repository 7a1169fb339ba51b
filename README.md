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

## 1 Results

Every figure below comes from the schematic netlists of spice/ with the estimated wire loads of spice/cotap.spice, simulated by `signoff sim signoff/cotap.toml BENCH --corner CORNER` (runs top_a, top_b, power_a, power_b and offset). The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, passives wcs) and fast_hot (ff, 3.6 V, 85 C, passives bcs). The table below lists the specification's figures.

| Figure | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| raw decisions right, range A | 10 of 10 | 10 | 10 | 10 | top_a, schematic |
| raw decisions right, range B | 10 of 10 | 10 | 10 | 10 | top_b, schematic |
| Vx separation, range A | >= 0.40 V | 0.497 V | 0.504 V | 0.487 V | top_a, schematic |
| Vx separation, range B | >= 0.40 V | 0.492 V | 0.499 V | 0.481 V | top_b, schematic |
| untouched Vx error, range A | +-8 % | -0.22 % | +4.52 % | -5.47 % | top_a, schematic |
| untouched Vx error, range B | +-8 % | -0.73 % | +4.09 % | -6.08 % | top_b, schematic |
| lowest voltage of top, range A | >= -0.3 V | 0.646 V | 0.697 V | 0.601 V | top_a, schematic |
| lowest voltage of top, range B | >= -0.3 V | 0.662 V | 0.714 V | 0.616 V | top_b, schematic |
| comparator offset, 3 sigma about the mean of 30 samples | +-30 mV | -9.21 mV, +8.17 mV | | | offset, schematic |
| total power, range A, touched | <= 4.5 uW at tt | 2.25 uW | 2.30 uW | 2.24 uW | power_a, schematic |
| total power, range B, touched | <= 2.5 uW at fast_hot (stretch) | 0.79 uW | 0.74 uW | 0.88 uW | power_b, schematic |

The specification holds the decision, separation, untouched Vx and offset rows on the extracted core. The pump, capacitor bank and comparator are not drawn yet, so these figures are schematic figures, and the rows stay open until the extracted netlists take their place.

## 2 Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the specification from the benches in benches/ at every corner, runs the mismatch samples and plants the faults of signoff/cotap.toml. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet are listed with their reasons in signoff/pending, which every run prints.

## 3 Use

The table below lists the two commands.

| Command | What it does |
|---|---|
| `make sim` | runs top_a and power_a at tt and prints the decisions, Vx and the power of every supply |
| `make test` | runs the project's own tests, then `signoff run` on each configuration in signoff/, and ends with a line 'N passed, N failed' |

Both need ngspice, tclsh, make, the IHP SG13G2 kit under PDK_ROOT and `signoff`. The continuous integration script .ci/run installs the Debian packages that are missing and calls `make test`.

## 4 Files

The table below lists the folders.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top cell cotap with the estimated wire loads |
| benches/ | ngspice decks of the sign-off benches and of the block benches, and figures.tcl, which reads the top and power tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurements, their cases and the planted faults |
| doc/ | design review table and design notes |
