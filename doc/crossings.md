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

Each run has its own folder under `build/crossings/runs`, so two crossings of one bench may run at once. The printed output of each run is in `build/crossings/BENCH.CROSSING.txt` and every row in `build/crossings/rows.txt`. The offset bench runs its 30 mismatch samples at every crossing (the figure is their sigma, and the nominal run comes with them); every other bench runs without samples. A missed row does not stop the others, and a run that printed no row fails the target at the end. Once the overload bench is in the project configuration it joins the list.

## Results

All figures are from the schematic, made by `make -j2 crossings` on commit 012ed16 (1285 s of wall time on 2 cores). The efficiency bench was run again at every crossing on commit 615acd4, which added its node-capacitance figure, and printed the same eta_pct to the last digit. Every crossing will be run again on the extracted core once it is drawn. The frame gain and full-scale rows are the project's own rows. The power limit holds at the typical corner only, and it is judged here because `--corner` replaces each row's own corners.

| Bench (figure) | Limit | slow_hot | fast_cold_low | fast_hot_low | tt_low | tt_high | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|---|---|
| efficiency (eta_pct, %) | at least 95 (98 stretch) | 104.42 | 103.39 | 107.06 | 102.52 | 102.77 | 100.91 | 108.96 |
| efficiency (eta_int_pct, %) | | 99.91 | 98.96 | 102.25 | 98.14 | 98.48 | 96.58 | 104.18 |
| efficiency (creep_fc, fC) | | 3.89 | 2.55 | 3.50 | 3.03 | 3.01 | 2.45 | 4.37 |
| offset (vos_mv sigma, mV) | at most 3 | 0.365 | 0.380 | 0.381 | 0.374 | 0.371 | 0.372 | 0.363 |
| wake (t_us, us) | at most 5 | 2.82 | 2.47 | 2.71 | 2.47 | 2.32 | 2.75 | 2.35 |
| loop (pm_deg, deg) | at least 45 | 83.5 | 50.0 | 46.3 | 63.6 | 55.7 | 83.7 | 58.7 |
| noise (in_fa, fA/rtHz) | at most 40 | 23.1 | 19.9 | 24.7 | 20.8 | 20.6 | 20.0 | 23.6 |
| linearity (inl_pct, % FS) | at most 1 | 0.0077 | 0.0037 | 0.0083 | 0.0039 | 0.0011 | 0.0176 | 0.0015 |
| crosstalk (xtalk_pct, % FS) | at most 0.5 | 0.123 | 0.110 | 0.094 | 0.114 | 0.110 | 0.145 | 0.094 |
| settling (t_ns, ns) | at most 250 (stretch) | 242.5 | 200.7 | 236.6 | 218.4 | 220.2 | 196.5 | 246.2 |
| frame (error_pct, % FS) | at most 3 | 0.440 | 0.346 | 0.473 | 0.378 | 0.404 | 0.374 | 0.486 |
| frame (gain, V/V) | 0.7 to 1.05 | 0.935 | 0.931 | 0.931 | 0.933 | 0.939 | 0.926 | 0.944 |
| frame (fs_mv, mV) | 128 to 192 | 137.9 | 167.6 | 167.7 | 151.3 | 152.3 | 166.9 | 139.2 |
| power (avg_uw, uW) | at most 10 (typical only) | 8.35 | 8.73 | 9.05 | 8.49 | **10.92, missed** | 8.19 | **11.63, missed** |
| power (standby_ua, uA) | | 1.63 | 1.82 | 2.05 | 1.69 | 1.76 | 1.64 | 2.10 |

The loop's worst margin is at 130 nA at every crossing except slow_cold_bcs, where it is at 5 nA.

## Misses

Frame-average power is over 10 uW at both crossings with a 1.32 V supply: 10.92 uW at tt_high and 11.63 uW at fast_hot_wcs. The specification states this limit at the typical corner only, where the same cells give 9.69 uW, so no locked row fails. It does mean the readout cannot hold 10 uW over its whole supply range. The active current at tt_high is 72.3 uA, and most of the excess is the supply itself (10 uW at 1.32 V allows a frame average of 7.58 uA, against 8.27 uA).

## Pattern

No block stops working at a crossing, and every locked row that applies there is met. The loop's margin shrinks with fast transistors at a low supply, and read settling at the hot crossings. The loop's phase margin is 46.3 deg at fast_hot_low (ff, 1.08 V, 70 C) and 50.0 deg at fast_cold_low, both at 130 nA, so fast transistors with bcs passives and a low supply are the loop's worst place, and the extracted wiring on G must not cost more than about 1.3 deg there. Read settling is within 4 ns of its stretch target at fast_hot_wcs and within 8 ns at slow_hot. Efficiency is highest at fast_hot_wcs (108.96%), where the offset current and the loop's late charge add most.
