# VR interface runs on the extracted core

Each run is the VR bench (benches/top/vr_bench.spice) on the whole circuit of commit 190e891, whose analog core (cotap_core) is simulated as extracted from its drawn layout, the wiring between the blocks included, with the debounce's RTL in Icarus, the kit's pad cell and its extracted wiring, electrode touched up to 2.25T, at the landed simulator options of signoff/cotap.toml. Range A is top_vr of signoff/cotap.toml (C and the untouched electrode 10 pF), range B is top_vr_b of benches/top/vr.toml (2.5 pF). Each run was made on one core with its own folder, two runs at a time on a shared 8-core machine:

    signoff sim signoff/cotap.toml top_vr --corner CORNER --at vr_source=RS --at vr_decoupling=CDEC --out build/vr/top_vr_CORNER_rRS_cCDEC -j 1
    signoff sim benches/top/vr.toml top_vr_b --corner CORNER --at vr_source=1k --at vr_decoupling=0 --out build/vr/top_vr_b_CORNER_r1k_c0 -j 1

The rows are those of the VR interface runs on the netlist before the drawn core, with 3 kOhm added at slow_cold and fast_hot. The decoupling is a plain capacitor from vr to ground. Lowest vr and top are taken over the whole run, Vx touched at 2T and untouched at 3T, 100 ns before the edge, and the error against 2 VR C/(C + Cp). Charge, mean and peak are those of the VR source over the second period (T to 2T). The decisions are the three judged ones at T, 2T and 3T. Exit is the exit status of `signoff sim`, which is 1 when a row of the bench is missed. Run is the wall time of the command.

| Bench | Rs | Cdec | Corner | Lowest vr (V) | Lowest top (V) | Vx untouched (V) | Vx touched (V) | Untouched error (%) | Decisions | Charge (pC) | Mean (uA) | Peak (uA) | Exit | Run (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| top_vr | 1k | 0 | fast_hot | 0.942 | 0.614 | 1.4243 | 0.9566 | -5.05 | 3 of 3 | 39.7 | 1.301 | 558 | 0 | 41 |
| top_vr | 1k | 0 | slow_cold | 1.016 | 0.702 | 1.5717 | 1.0890 | +4.78 | 3 of 3 | 45.2 | 1.482 | 484 | 0 | 45 |
| top_vr | 1k | 0 | tt | 0.972 | 0.655 | 1.5013 | 1.0247 | +0.09 | 3 of 3 | 42.6 | 1.395 | 528 | 0 | 59 |
| top_vr | 3k | 0 | fast_hot | 0.374 | 0.235 | 1.4243 | 0.9566 | -5.04 | 3 of 3 | 39.7 | 1.301 | 375 | 0 | 41 |
| top_vr | 3k | 0 | slow_cold | 0.482 | 0.321 | 1.5717 | 1.0890 | +4.78 | 3 of 3 | 45.2 | 1.482 | 339 | 0 | 44 |
| top_vr | 3k | 0 | tt | 0.427 | 0.275 | 1.5013 | 1.0247 | +0.09 | 3 of 3 | 42.6 | 1.395 | 358 | 0 | 50 |
| top_vr | 5k | 0 | fast_hot | -0.003 | 0.033 | 1.4243 | 0.9566 | -5.04 | 3 of 3 | 39.7 | 1.301 | 301 | 0 | 48 |
| top_vr | 5k | 0 | slow_cold | 0.114 | 0.094 | 1.5717 | 1.0890 | +4.78 | 3 of 3 | 45.2 | 1.482 | 277 | 0 | 49 |
| top_vr | 5k | 0 | tt | 0.033 | 0.067 | 1.5013 | 1.0247 | +0.09 | 3 of 3 | 42.6 | 1.395 | 293 | 0 | 45 |
| top_vr | 7k | 0 | fast_hot | -0.255 | -0.086 | 1.4241 | 0.9564 | -5.06 | 3 of 3 | 39.7 | 1.301 | 251 | 0 | 44 |
| top_vr | 7k | 0 | slow_cold | -0.220 | -0.027 | 1.5717 | 1.0890 | +4.78 | 3 of 3 | 45.2 | 1.482 | 246 | 0 | 49 |
| top_vr | 7k | 0 | tt | -0.248 | -0.050 | 1.5013 | 1.0247 | +0.09 | 3 of 3 | 42.6 | 1.395 | 250 | 0 | 51 |
| top_vr | 10k | 0 | tt | -0.493 | -0.154 | 1.4995 | 1.0230 | -0.03 | 3 of 3 | 42.5 | 1.393 | 199 | 1 | 51 |
| top_vr | 10k | 2.2p | fast_hot | 0.049 | 0.170 | 1.4243 | 0.9566 | -5.05 | 3 of 3 | 39.7 | 1.301 | 145 | 0 | 48 |
| top_vr | 10k | 2.2p | slow_cold | 0.014 | 0.181 | 1.5717 | 1.0890 | +4.78 | 3 of 3 | 45.2 | 1.482 | 149 | 0 | 49 |
| top_vr | 10k | 2.2p | tt | 0.030 | 0.179 | 1.5013 | 1.0247 | +0.09 | 3 of 3 | 42.6 | 1.395 | 147 | 0 | 47 |
| top_vr | 10k | 4.7p | fast_hot | 0.339 | 0.388 | 1.4243 | 0.9566 | -5.05 | 3 of 3 | 39.7 | 1.301 | 116 | 0 | 47 |
| top_vr | 10k | 10p | fast_hot | 0.661 | 0.649 | 1.4243 | 0.9566 | -5.05 | 3 of 3 | 39.7 | 1.301 | 84 | 0 | 48 |
| top_vr | 10k | 22p | fast_hot | 0.968 | 0.835 | 1.4243 | 0.9566 | -5.05 | 3 of 3 | 39.7 | 1.300 | 53 | 0 | 50 |
| top_vr | 10k | 47p | fast_hot | 1.191 | 0.866 | 1.4243 | 0.9566 | -5.05 | 3 of 3 | 39.6 | 1.299 | 31 | 0 | 47 |
| top_vr_b | 1k | 0 | fast_hot | 0.945 | 0.647 | 1.4219 | 1.0098 | -5.21 | 3 of 3 | 11.7 | 0.384 | 555 | 0 | 49 |
| top_vr_b | 1k | 0 | slow_cold | 1.019 | 0.727 | 1.5671 | 1.1432 | +4.47 | 3 of 3 | 13.3 | 0.435 | 481 | 0 | 56 |
| top_vr_b | 1k | 0 | tt | 0.975 | 0.684 | 1.4970 | 1.0777 | -0.20 | 3 of 3 | 12.5 | 0.410 | 525 | 0 | 51 |

## Findings

- With no decoupling, vr falls below ground at the start of each share phase once the source reaches about 5 kOhm. At 5 kOhm it reached -0.003 V at fast_hot and stayed above ground at tt (0.033 V) and slow_cold (0.114 V), and the shared node stayed above ground at every corner (0.033 V at fast_hot). On the netlist before the drawn core the same runs kept vr at 0.066 V or more. At 3 kOhm vr stayed at 0.374 V or more at every corner.
- Every row held up to 7 kOhm at every corner, where vr reached -0.255 V at fast_hot against the bound of -0.3 V. At 10 kOhm with no decoupling vr fell to -0.493 V at tt and the row vr_min failed, which is the exit status of 1 in that row.
- At 10 kOhm, 2.2 pF beside the pin keeps vr at or above 0.014 V (slow_cold) and top at or above 0.170 V (fast_hot).
- Vx at 3 kOhm and 5 kOhm with no decoupling, and at 10 kOhm with 2.2 pF (every corner) or more (fast_hot), equals Vx with 1 kOhm and no decoupling to 0.1 mV at each corner. At 7 kOhm it is 0.2 mV low at fast_hot, and at 10 kOhm with no decoupling 1.8 mV (0.12%) low untouched at tt.
- Against the runs before the drawn core, range A takes 3% more charge (42.6 pC against 41.4 pC at tt) and the peak current with 1 kOhm is lower (528 uA against 612 uA at tt).
- 100 kOhm was not run. At that resistance a decoupling that holds vr at its average would leave it 0.14 V low in range A touched, 9% of VR, by arithmetic on the mean current of 1.395 uA at tt.

## top_vr at its stated values

top_vr ran with its own values (10 kOhm, 2.2 pF) at each corner, two runs at a time with the runs above:

    signoff sim signoff/cotap.toml top_vr --corner CORNER --out build/vr/final_CORNER -j 1

| Corner | Lowest vr (V) | Lowest top (V) | Vx untouched (V) | Vx touched (V) | Separation (V) | Untouched error (%) | Decisions | Charge (pC) | Mean (uA) | Peak (uA) | Exit | Run (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.0298 | 0.1789 | 1.5013 | 1.0247 | 0.4767 | +0.09 | 3 of 3 | 42.57 | 1.395 | 147 | 0 | 49 |
| slow_cold | 0.0136 | 0.1810 | 1.5717 | 1.0890 | 0.4827 | +4.78 | 3 of 3 | 45.23 | 1.482 | 149 | 0 | 56 |
| fast_hot | 0.0494 | 0.1697 | 1.4243 | 0.9566 | 0.4677 | -5.05 | 3 of 3 | 39.71 | 1.301 | 145 | 0 | 47 |

Every row of the VR interface block was met at each corner.
