# Crossing corners

The locked corners move process, supply, temperature and passives together: slow transistors with a low supply, cold and slow passives, and fast transistors with a high supply, hot and fast passives. The specification's ranges (1.08 V to 1.32 V, 0 C to 70 C) also allow the crossings below, and we run each block's shortest bench once at each of them, outside CI, with `make -j2 crossings`.

A supply or temperature crossing starts from a locked corner of the project configuration and moves with signoff's `--at`, so it keeps that corner's process and passives. Only the two passives swaps need corners of their own, and `records/crossings.toml` adds just those two to an include of the project configuration, so the bench list lives in one place.

| Crossing | Made from | Process | Supply | Temperature | Passives |
|---|---|---|---|---|---|
| slow_hot | slow_cold, `--at temp=70` | ss | 1.08 V | 70 C | wcs |
| fast_cold_low | fast_hot, `--at vdd=1.08 --at temp=0` | ff | 1.08 V | 0 C | bcs |
| fast_hot_low | fast_hot, `--at vdd=1.08` | ff | 1.08 V | 70 C | bcs |
| tt_low | tt, `--at vdd=1.08` | tt | 1.08 V | 27 C | typical |
| tt_high | tt, `--at vdd=1.32` | tt | 1.32 V | 27 C | typical |
| slow_cold_bcs | own corner | ss | 1.08 V | 0 C | bcs |
| fast_hot_wcs | own corner | ff | 1.32 V | 70 C | wcs |

Note that slow_hot and fast_cold_low used typical passives in the earlier record, and now carry the passives of the corner they start from.

The corner parameter `dvdd` is the logic swing, which equals AVDD at every locked corner. `--at vdd=` moves AVDD alone and leaves `dvdd` at the corner's value (a run of `offset` at fast_hot with `--at vdd=1.08` had vdd 1.08 and dvdd 1.32 in its deck). A crossing that moves the supply therefore also passes `--at dvdd=` with the same value to every bench whose deck, or a file it includes, uses `{dvdd}` (settling, frame and power). signoff refuses `--at dvdd=` for a deck that does not use it, and the printed rows name both settings (for example "at tt dvdd=1.32 vdd=1.32").

Each run has its own folder under `build/crossings/runs`, so two crossings of one bench may run at once. The printed output of each run is in `build/crossings/BENCH.CROSSING.txt` and every row in `build/crossings/rows.txt`. The offset bench runs its 30 mismatch samples at every crossing (the figure is their sigma, and the nominal run comes with them); every other bench runs without samples. A missed row does not stop the others, and a run that printed no row fails the target at the end. The overload bench is in the list.

## Results

All figures are from the extracted core (`sbdi_core` from its layout, capacitance only) with the schematics of the other blocks, made by `make -j8 crossings` on commit 977569a (12.6 minutes of wall time on 8 cores). The efficiency bench printed the same eta_pct to the last digit at tt with halved tolerances (see the design notes). The frame gain and full-scale rows are the project's own rows, as is overload. The power limit holds at the typical corner only, and it is judged here because `--corner` replaces each row's own corners. signoff labels each row "on the schematic" because bias, vcom, cds, outstage and phases have no layout; the core in every run is the extracted one.

| Bench (figure) | Limit | slow_hot | fast_cold_low | fast_hot_low | tt_low | tt_high | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|---|
| efficiency (eta_pct, %) | at least 95 (98 stretch) | 106.38 | 101.62 | 107.25 | 102.75 | 102.88 | 101.24 | 110.18 |
| efficiency (eta_int_pct, %) | | 101.83 | 97.19 | 102.10 | 98.49 | 98.53 | 96.72 | 105.31 |
| efficiency (creep_fc, fC) | | 4.89 | 3.21 | 4.16 | 3.87 | 3.84 | 3.20 | 5.10 |
| offset (vos_mv sigma of 30 samples, mV) | at most 3 | 0.442 | 0.456 | 0.467 | 0.450 | 0.445 | 0.449 | 0.445 |
| wake (t_us, us) | at most 5 | 3.97 | 2.81 | 3.05 | 3.50 | 3.55 | 3.39 | 3.17 |
| loop (pm_deg, deg) | at least 45 | 79.9 | 57.9 | 53.3 | 66.2 | 63.4 | 77.8 | 65.0 |
| noise (in_fa, fA/rtHz) | at most 40 | 23.4 | 19.8 | 24.9 | 21.0 | 20.8 | 20.2 | 24.3 |
| linearity (inl_pct, % FS) | at most 1 | 0.0069 | 0.0054 | 0.0089 | 0.0040 | 0.0015 | 0.0197 | 0.0009 |
| crosstalk (xtalk_pct, % FS) | at most 0.5 | 0.018 | 0.002 | 0.014 | 0.003 | 0.005 | 0.040 | 0.009 |
| overload (xtalk_pct, % FS) | at most 0.5 | 0.019 | 0.004 | 0.186 | 0.015 | 0.149 | 0.023 | 0.180 |
| overload (in_dist_mv, mV) | | 199.9 | 41.5 | 2.86 | 138.8 | 6.12 | 284.2 | 0.38 |
| overload (next_err_pct, % FS) | | -0.0004 | 0.0012 | -0.0002 | -0.0003 | 0.0002 | -0.0003 | 0.0004 |
| settling (t_ns, ns) | at most 250 (stretch) | 242.5 | 200.7 | 236.6 | 218.4 | 220.2 | 196.5 | 246.2 |
| frame (error_pct, % FS) | at most 3 | 0.471 | 0.412 | 0.508 | 0.440 | 0.457 | 0.460 | 0.523 |
| frame (gain, V/V) | 0.7 to 1.05 | 0.940 | 0.932 | 0.932 | 0.936 | 0.941 | 0.928 | 0.947 |
| frame (fs_mv, mV) | 128 to 192 | 138.6 | 167.8 | 167.9 | 151.7 | 152.6 | 167.1 | 139.7 |
| power (avg_uw, uW) | at most 10 (typical only) | 8.38 | 8.76 | 9.01 | 8.52 | **11.03, missed** | 8.19 | **11.59, missed** |
| power (standby_ua, uA) | | 1.45 | 1.65 | 1.89 | 1.52 | 1.58 | 1.45 | 1.94 |

The loop's worst margin is at 130 nA at every crossing. The schematic record before the core was drawn (commit 012ed16) gave 46.3 deg at fast_hot_low and 50.0 deg at fast_cold_low; the larger Cc, the 8 pF on VCOM and the core's own layout now give 53.3 and 57.9 deg.

## Misses

Frame-average power is over 10 uW at both crossings with a 1.32 V supply: 11.03 uW at tt_high and 11.59 uW at fast_hot_wcs. The specification states this limit at the typical corner only, where the same cells give 9.76 uW, so no locked row fails. It does mean the readout cannot hold 10 uW over its whole supply range: 10 uW at 1.32 V allows a frame average of 7.58 uA.

## Pattern

No block stops working at a crossing, and every locked row that applies there is met on the extracted core. The loop's margin is least with fast transistors at a low supply (53.3 deg at ff, 1.08 V, 70 C). Overload reaches its largest values where the transistors are fast or the supply is high (0.15 to 0.19% FS), where the overloaded channel's own loop holds IN near VCOM and so moves most charge at release. Read settling is within 4 ns of its stretch target at fast_hot_wcs and within 8 ns at slow_hot. Efficiency is highest at fast_hot_wcs (110.18%), where the offset current and the loop's late charge add most; at the integrator it is 96.7 to 105.3%.
