# Model parameters and agreement

The real-number model takes one parameter file for each corner. The `model` bench (`scripts/model_bench.py`, a command bench of `signoff/ambientreadout.toml`) makes that file from transistor runs at the corner that signoff sets, runs the model with the sequencer in Icarus, and prints the model's ADC sample at 100 nA against the transistors'. Every deck includes the header and netlist that signoff gives the bench, so the core is the extracted `sbdi_core` and the other blocks are their schematics. ngspice runs one thread, and the runs follow each other.

## Transistor runs

| Run | Circuit | Frames | Gives |
|---|---|---|---|
| block | biases, front end and CDS of four channels, phases and detectors of the block benches | after wake at 5, 0, 1 and 2 nA on channels 1 to 4, then the same with channel 2 stepping to 130 nA at 6 us | `cint_pf`, `ioffset_pa`, Tint, `creep_fc`, `xtalk` |
| leakage | the leakage bench as it stands | settled, G1 held off | `leak_pa` |
| settled_low, settled_high | whole readout with PWL phases timed as the sequencer drives them, ADC switches and 1 pF loads | settled at 50 and 120 nA on channel 1 | `gain` |
| zero | as above | after wake, RST held | `pedestal_v` |
| lin1 to lin4 | as above | after wake at 50, 75, 100 and 120 nA on channel 1, the other channels dark | `eta_int`, `lin_res_pct`, `fs_v` and the transistors' 100 nA sample |

In the whole-readout runs the supplies ramp over the first microsecond, as in the frame bench. EN rises at 5 us in a frame after wake. A settled frame raises EN at 1.5 us and drops CLAMP 0.2 us later, so the loop has 10.3 us at rest before RST falls.

## Parameters

| Parameter | How it is taken |
|---|---|
| `cint_pf` | current of a copy of Cint ramped at 1 V/us, as in the efficiency bench |
| `ioffset_pa` | (IN1 - VCOM)/5 MOhm over the window of the 5 nA frame |
| `leak_pa` | `leak_pa` of the leakage bench |
| `eta_int` | slope of Cint times INT1's ramp over the window against Iph times Tint, over the frames lin1 to lin4 |
| `creep_fc` | Cint times INT's ramp in the 0 nA frame, less the offset and leakage terms over Tint |
| `gain` | change of the ADC sample over the change of INT1's ramp between the two settled frames |
| `pedestal_v` | ADC sample of the zero-charge frame |
| `xtalk` | change of the worst neighbour's CDS output over channel 2's own change, with its sign |
| `lin_res_pct` | residual of each ADC sample from the least-squares line through lin1 to lin4, in % of the line's change over 130 nA |
| `fs_v` | that line's change over 130 nA |

The efficiency bench's integrator-level figure (charge on INT over the 5 nA frame's Iph times Tint, printed here as `eta_int_5na`) is not the model's `eta_int`. That frame's charge also holds the offset current, the leakage and about 0.4 fC that the loop passes into INT after wake, and the model adds the first two as terms of their own. The slope over 50 to 120 nA puts the charge that does not scale with the photocurrent into the intercept. At tt the 5 nA figure is 0.987 against a slope of 0.955, which by the table below would put the model about 2.6% FS high at 100 nA.

The gain must come from one channel, because each channel's ADC sample has its own offset. The first run of the bench took `eta_int` from the 5 nA frame and the gain from channels 1 and 2 of one settled frame, with EN rising during the supply ramp. Channel 2's sample, read 1 us later, stood 2.2 mV above channel 1's for the same ramp on INT, so the gain read 0.940 at tt in place of 0.966, and the two errors nearly cancelled there: error_pct read 0.44% FS at tt, 3.59% at slow_cold and 1.73% at fast_hot.

The frames at 1 and 2 nA are kept for the record as `creep1_fc` and `creep2_fc`, the dark charge that the model's terms leave unexplained at those currents. The creep falls from 3.6 fC at 0 nA to 1.6 fC at 2 nA at tt, and the model adds the 0 nA figure below `creep_limit_na` (2 nA).

CI runs the linearity at 50, 75, 100 and 120 nA. `make records` runs the same script with `--record` (bench `model_record` of `records/records.toml`), which takes 50 to 120 nA in 5 nA steps, at tt, slow_cold and fast_hot.

## Results

From `signoff sim signoff/ambientreadout.toml model --corner tt,slow_cold,fast_hot -j 2`, extracted core, with `model/ambientreadout.sv` of the logic branch before its merge. The run took 7 min 21 s on two cores and 11 min 14 s of CPU, about 3.7 CPU minutes a corner.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| error_pct (% FS) | 0.037 | 0.028 | 0.021 |
| transistors' ADC sample at 100 nA (V) | 0.52034 | 0.54734 | 0.48255 |
| model's ADC sample at 100 nA (V) | 0.52039 | 0.54738 | 0.48251 |
| gain (V/V) | 0.9662 | 0.9675 | 0.9678 |
| pedestal_v (V) | 0.4052 | 0.4425 | 0.3546 |
| cint_pf (pF) | 2.004 | 2.204 | 1.805 |
| eta_int | 0.9553 | 0.9562 | 0.9518 |
| eta_int_5na | 0.9870 | 1.0157 | 1.0040 |
| ioffset_pa (pA) | -31.5 | +8.8 | -156.7 |
| leak_pa (pA) | 24.4 | 22.8 | 62.5 |
| creep_fc (fC) | 3.60 | 4.01 | 3.16 |
| creep1_fc, creep2_fc (fC) | 2.45, 1.58 | 2.90, 2.06 | 2.04, 1.21 |
| xtalk | -0.000052 | +0.00077 | -0.00013 |
| fs_v (V) | 0.1497 | 0.1365 | 0.1659 |
| worst lin_res_pct (% FS) | 0.0048 | 0.045 | 0.0095 |

The agreement at 100 nA is close by construction: the 100 nA frame is one of the four points of both the efficiency slope and the linearity line, and the pedestal and gain describe the same chain. What the figure does test is that the parameters measured apart (Cint, the zero-charge pedestal, the settled gain, offset and leakage) join into the transistors' sample through the model's equation and the sequencer's timing in Icarus. It does not test the model below 50 nA, where creep, offset and leakage matter most.

With the tolerances halved once at tt (reltol 5e-5 in the whole-readout runs and 5e-6 in the block run, the maximum step 10 ns in every run; the leakage run stopped with "timestep too small" at reltol 5e-6, so only its step was halved), error_pct read 0.043% FS against 0.037%, the transistors' 100 nA sample moved by 29 uV, `gain` by 0.005% and `xtalk` from -0.000052 to -0.000039.

The full record (`signoff sim records/records.toml model_record --corner tt`, 15 points from 50 to 120 nA) took 7 min 3 s on one core. Its worst residual is 0.011% FS (at 80 nA), and error_pct reads 0.035% FS with that record in the parameter file. The record was not run at slow_cold or fast_hot.
