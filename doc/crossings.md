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

All figures are from the extracted core (`sbdi_core` from its layout, capacitance only) with the schematics of the other blocks, made by `make -j8 crossings` on commit 2241725 (18.6 minutes of wall time on 8 cores), read from each run's printed figures in `build/crossings/runs`. The frame gain and full-scale rows are the project's own rows, as are overload, dark charge, eta2, the wake of the injection current, the loop gain at 130 nA and the nonlinearity through 130 nA. The power limit holds at the typical corner only, and it is judged here because `--corner` replaces each row's own corners. signoff labels each row "on the schematic" because bias, vcom, cds, outstage and phases have no layout; the core in every run is the extracted one. The efficiency bench exits 1 at every crossing because its dark_charge and efficiency_2na rows are missed there, as at the locked corners; every figure was printed.

| Bench (figure) | Limit | slow_hot | fast_cold_low | fast_hot_low | tt_low | tt_high | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|---|
| efficiency (eta_pct, %) | at least 95 (98 stretch) | 108.16 | 102.96 | 110.04 | 104.08 | 104.32 | 101.36 | 113.03 |
| efficiency (eta_int_pct, %) |  | 103.51 | 98.41 | 104.71 | 99.71 | 99.89 | 97.12 | 107.96 |
| efficiency (creep_fc, fC) | at most 1 (project row) | 5.59 | 3.82 | 5.15 | 4.47 | 4.44 | 3.61 | 6.10 |
| efficiency (eta2_pct, %) | 95 to 105 (project row) | 50.8 | 55.7 | 54.2 | 53.2 | 53.8 | 55.1 | 51.5 |
| offset (vos_mv sigma of 30 samples, mV) | at most 3 | 0.470 | 0.481 | 0.496 | 0.475 | 0.471 | 0.478 | 0.470 |
| wake (t_us, us) | at most 5 | 3.82 | 2.75 | 3.00 | 3.01 | 3.50 | 3.64 | 3.22 |
| wake (t_current_us, us) | at most 5 (project row) | 4.04 | 3.71 | 4.27 | 4.09 | 4.62 | 4.18 | 4.22 |
| loop (pm_deg, deg) | at least 45 | 57.7 | 52.4 | 51.3 | 55.3 | 56.2 | 52.5 | 59.0 |
| loop (dc130_db, dB) | at least 40 (project row) | 58.2 | 62.6 | 59.7 | 60.9 | 63.5 | 54.3 | 63.8 |
| noise (in_fa, fA/rtHz) | at most 40 | 23.2 | 19.6 | 24.9 | 20.7 | 20.6 | 19.9 | 24.5 |
| linearity (inl_pct, % FS) | at most 1 | 0.0042 | 0.0058 | 0.0114 | 0.0029 | 0.0009 | 0.0222 | 0.0016 |
| linearity (inl_fs_pct, % FS) | at most 1 (project row) | 0.0066 | 0.0101 | 0.0198 | 0.0051 | 0.0016 | 0.0335 | 0.0029 |
| crosstalk (xtalk_pct, % FS) | at most 0.5 | 0.014 | 0.005 | 0.007 | 0.001 | 0.001 | 0.008 | 0.006 |
| overload (xtalk_pct, % FS) | at most 0.5 | 0.016 | 0.120 | 0.378 | 0.005 | 0.364 | 0.023 | 0.337 |
| settling (t_ns, ns) | at most 250 (stretch) | 242.5 | 200.7 | 236.6 | 218.4 | 220.2 | 196.5 | 246.2 |
| frame (error_pct, % FS) | at most 3 | 0.456 | 0.411 | 0.513 | 0.439 | 0.471 | 0.456 | 0.513 |
| frame (gain, V/V) | 0.7 to 1.05 | 0.940 | 0.931 | 0.932 | 0.936 | 0.941 | 0.929 | 0.947 |
| frame (fs_mv, mV) | 128 to 192 | 138.6 | 167.8 | 167.8 | 151.7 | 152.6 | 167.4 | 139.6 |
| power (avg_uw, uW) | at most 10 (typical only) | 8.42 | 8.79 | 9.11 | 8.55 | 11.06 | 8.22 | 11.77 |
| power (standby_ua, uA) |  | 1.47 | 1.67 | 2.02 | 1.53 | 1.59 | 1.45 | 2.08 |

The loop's worst margin is at 130 nA at every crossing; it is least at fast_hot_low (51.3 deg). The loop gain at 130 nA is least at slow_cold_bcs (54.3 dB); the locked slow_cold corner is lower still (45.9 dB).

## Misses

Frame-average power is over 10 uW at both crossings with a 1.32 V supply: 11.06 uW at tt_high and 11.77 uW at fast_hot_wcs. The specification states this limit at the typical corner only, where the same cells give 9.79 uW, so no locked row fails. It does mean the readout cannot hold 10 uW over its whole supply range: 10 uW at 1.32 V allows a frame average of 7.58 uA.

The project rows dark_charge (3.61 to 6.10 fC) and efficiency_2na (50.8 to 55.7%) are missed at every crossing, as at the locked corners; both are pending.

## Pattern

No block stops working at a crossing, and every locked row that applies there is met on the extracted core. The loop's margin is least with fast transistors at a low supply (51.3 deg at ff, 1.08 V, 70 C). Overload reaches its largest values where the transistors are fast or the supply is high (0.34 to 0.38% FS at fast_hot_low, tt_high and fast_hot_wcs, against 0.15 to 0.19% in the record of commit 977569a; the cause of the rise was not traced), where the overloaded channel's own loop holds IN near VCOM and so moves most charge at release. Read settling is within 4 ns of its stretch target at fast_hot_wcs and within 8 ns at slow_hot. Efficiency is highest at fast_hot_wcs (113.03%), where the offset current, the leakage and the loop's late charge add most; at the integrator it is 97.1 to 108.0%. The dark charge is largest where it is hot (5.6 fC at slow_hot, 6.1 fC at fast_hot_wcs), where the injection device's leakage adds to the creep.
