# VR interface runs

Each run is the VR bench (benches/top/vr_bench.spice) on the schematic-level whole circuit with the extracted pump, capacitor bank and comparator, electrode touched up to 2.25T, at the landed simulator options of signoff/cotap.toml. Range A is top_vr of signoff/cotap.toml (C and the untouched electrode 10 pF), range B is top_vr_b of benches/top/vr.toml (2.5 pF). Each run was made on one core with its own folder:

    signoff sim signoff/cotap.toml top_vr --corner CORNER --at vr_source=RS --at vr_decoupling=CDEC --out build/vr/top_vr_CORNER_rRS_cCDEC -j 1
    signoff sim benches/top/vr.toml top_vr_b --corner CORNER --at vr_source=1k --at vr_decoupling=0 --out build/vr/top_vr_b_CORNER_r1k_c0 -j 1

The first run (range A, 1 kOhm, no decoupling, tt) went to build/vr/tt_r1k_c0 with the same command. The decoupling is a plain capacitor from vr to ground. Lowest vr and top are taken over the whole run, Vx touched at 2T and untouched at 3T, 100 ns before the edge, and the error against 2 VR C/(C + Cp). Charge, mean and peak are those of the VR source over the second period (T to 2T). The decisions are the three judged ones at T, 2T and 3T.

| Bench | Rs | Cdec | Corner | Lowest vr (V) | Lowest top (V) | Vx untouched (V) | Vx touched (V) | Untouched error (%) | Decisions | Charge (pC) | Mean (uA) | Peak (uA) | Run (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| top_vr | 1k | 0 | fast_hot | 0.863 | 0.641 | 1.4279 | 0.9473 | -4.81 | 3 of 3 | 38.7 | 1.267 | 637 | 192 |
| top_vr | 1k | 0 | slow_cold | 0.930 | 0.720 | 1.5742 | 1.0782 | +4.95 | 3 of 3 | 44.0 | 1.443 | 570 | 201 |
| top_vr | 1k | 0 | tt | 0.888 | 0.678 | 1.5044 | 1.0146 | +0.29 | 3 of 3 | 41.4 | 1.358 | 612 | 195 |
| top_vr | 3k | 0 | tt | 0.411 | 0.306 | 1.5044 | 1.0146 | +0.29 | 3 of 3 | 41.4 | 1.358 | 363 | 203 |
| top_vr | 5k | 0 | fast_hot | 0.066 | 0.065 | 1.4279 | 0.9473 | -4.81 | 3 of 3 | 38.7 | 1.267 | 287 | 202 |
| top_vr | 5k | 0 | slow_cold | 0.161 | 0.122 | 1.5742 | 1.0782 | +4.95 | 3 of 3 | 44.0 | 1.442 | 268 | 219 |
| top_vr | 5k | 0 | tt | 0.094 | 0.098 | 1.5044 | 1.0146 | +0.29 | 3 of 3 | 41.4 | 1.358 | 281 | 204 |
| top_vr | 7k | 0 | fast_hot | -0.188 | -0.056 | 1.4278 | 0.9472 | -4.81 | 3 of 3 | 38.7 | 1.267 | 241 | 180 |
| top_vr | 7k | 0 | slow_cold | -0.158 | -0.002 | 1.5742 | 1.0782 | +4.95 | 3 of 3 | 44.0 | 1.442 | 237 | 199 |
| top_vr | 7k | 0 | tt | -0.181 | -0.023 | 1.5044 | 1.0146 | +0.29 | 3 of 3 | 41.4 | 1.358 | 240 | 185 |
| top_vr | 10k | 0 | tt | -0.440 | -0.130 | 1.5037 | 1.0137 | +0.24 | 3 of 3 | 41.4 | 1.357 | 194 | 200 |
| top_vr | 10k | 2.2p | fast_hot | 0.074 | 0.182 | 1.4279 | 0.9473 | -4.81 | 3 of 3 | 38.7 | 1.267 | 143 | 187 |
| top_vr | 10k | 2.2p | slow_cold | 0.041 | 0.192 | 1.5742 | 1.0782 | +4.95 | 3 of 3 | 44.0 | 1.443 | 146 | 182 |
| top_vr | 10k | 2.2p | tt | 0.055 | 0.191 | 1.5044 | 1.0146 | +0.29 | 3 of 3 | 41.4 | 1.358 | 144 | 178 |
| top_vr | 10k | 4.7p | fast_hot | 0.358 | 0.402 | 1.4279 | 0.9473 | -4.81 | 3 of 3 | 38.7 | 1.267 | 114 | 168 |
| top_vr | 10k | 10p | fast_hot | 0.674 | 0.662 | 1.4279 | 0.9473 | -4.81 | 3 of 3 | 38.7 | 1.267 | 83 | 175 |
| top_vr | 10k | 22p | fast_hot | 0.977 | 0.829 | 1.4279 | 0.9473 | -4.81 | 3 of 3 | 38.7 | 1.268 | 52 | 178 |
| top_vr | 10k | 47p | fast_hot | 1.196 | 0.870 | 1.4279 | 0.9473 | -4.81 | 3 of 3 | 38.7 | 1.268 | 30 | 180 |
| top_vr_b | 1k | 0 | fast_hot | 0.864 | 0.681 | 1.4247 | 0.9705 | -5.02 | 3 of 3 | 10.6 | 0.348 | 636 | 202 |
| top_vr_b | 1k | 0 | slow_cold | 0.931 | 0.759 | 1.5678 | 1.1000 | +4.52 | 3 of 3 | 12.0 | 0.395 | 569 | 209 |
| top_vr_b | 1k | 0 | tt | 0.889 | 0.716 | 1.4986 | 1.0362 | -0.09 | 3 of 3 | 11.4 | 0.372 | 611 | 217 |

## Findings

- With no decoupling, vr falls below ground at the start of each share phase once the source exceeds about 5 kOhm, and the rows fail at 10 kOhm (vr -0.44 V at tt). Every row held up to 7 kOhm at every corner, where vr reached -0.19 V at fast_hot. The stated limit is 5 kOhm, the largest run value that keeps vr and top above ground at every corner.
- At 10 kOhm, 2.2 pF beside the pin keeps vr at or above 0.041 V (slow_cold) and top at or above 0.182 V. The stated limit is 10 kOhm with at least 2.2 pF, the smallest value run.
- Vx at 5 kOhm with no decoupling, and at 10 kOhm with 2.2 pF (every corner) or more (fast_hot), equals Vx with 1 kOhm and no decoupling to 0.1 mV at each corner. At 10 kOhm with no decoupling it is 0.7 mV (0.05%) low at tt.
- 100 kOhm was not run. At that resistance a decoupling that holds vr at its average would leave it 0.14 V low in range A touched, 9% of VR, by arithmetic on the mean current.

## top_vr at its stated values

After the first commit of the bench, top_vr ran with its own values (10 kOhm, 2.2 pF) at each corner, three runs at a time on a shared machine:

    signoff sim signoff/cotap.toml top_vr --corner CORNER --out build/vr/final_CORNER -j 1

| Corner | Lowest vr (V) | Lowest top (V) | Vx untouched (V) | Vx touched (V) | Separation (V) | Untouched error (%) | Decisions | Charge (pC) | Mean (uA) | Peak (uA) | Run (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.0554 | 0.1905 | 1.5044 | 1.0146 | 0.4898 | +0.29 | 3 of 3 | 41.45 | 1.358 | 144 | 201 |
| slow_cold | 0.0409 | 0.1916 | 1.5742 | 1.0782 | 0.4960 | +4.95 | 3 of 3 | 44.03 | 1.443 | 146 | 240 |
| fast_hot | 0.0740 | 0.1825 | 1.4279 | 0.9473 | 0.4806 | -4.81 | 3 of 3 | 38.66 | 1.267 | 143 | 253 |

Every row of the VR interface block was met at each corner.
