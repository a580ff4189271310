# Recorded runs

The design review asks for three runs that no signoff row covers: the overload case (R8, which R7 also cites), two frames in a row (R10) and a supply ramp with EN low (R5). Each is a plain deck registered in `records/records.toml`, which takes its corners from the locked limits and has no rows, so these runs gate nothing. `make records` runs each at the corner given below and writes the printed figures and the ngspice log of every run to `build/records`. The figures in the table below are from `make records` on the cells of commit 977569a: every run uses the extracted core (`sbdi_core` from its layout, capacitance only) and the schematics of the other blocks, except `supply_ramp`, which reads device currents by instance name and so runs on the schematic. The sections after the table keep the figures of earlier cells where they say so.

| Run | Review row | Corner | Criterion | Result |
|---|---|---|---|---|
| overload | R8, S3 | slow_cold | neighbours within 0.5% FS | met, 0.033% FS; IN1 344 mV off VCOM, as the stack cannot carry 1.3 uA there |
| overload | R8, S3 | fast_hot | as above | met, 0.123% FS; IN1 within 0.48 mV of VCOM |
| vcom_rout | S8 | tt, slow_cold, fast_hot | VCOM at most 2 kOhm while EN is high | met, 0.53 to 0.70 kOhm at 10 kHz, 0.65 to 0.82 kOhm for a 1.3 uA step |
| two_frames | R10 | tt | a 5 nA frame after a 130 nA one reads as a lone 5 nA frame | met, 0.0035% FS |
| supply_ramp | R5 | fast_hot | no input device conducts backwards, standby current as in the power bench | met, 1.974 against 1.973 uA |

## Overload

The overload case is now the `overload` row of the sign-off configuration, run at every corner; this record runs its own deck at slow_cold and fast_hot. On the cells of commit 977569a (extracted core):

| Figure | slow_cold | fast_hot |
|---|---|---|
| IN1 worst distance from VCOM, overload (mV) | 344.2 | 0.48 |
| IN1 worst distance from VCOM, quiet frame (mV) | 0.04 | 0.78 |
| H change of channels 2, 3 and 4 (% FS) | +0.030, +0.033, +0.032 | -0.120, -0.120, -0.123 |
| Full scale at H (mV) | 141.1 | 171.2 |
| Lowest G1 in the window (V) | 0.00003 | 0.380 |
| Highest INT1 in the window (V) | 0.373 | 0.321 |

At slow_cold G1 still reaches AVSS and IN1 still climbs: even the bypassed degeneration cannot carry 1.3 uA with G at AVSS at 1.08 V, so the IN criterion of the first record is not met there. The antiblooming comparator holds INT1 at 0.32 to 0.37 V, the neighbours move by 0.03 to 0.12% FS, and the next frame at 50 nA reads within 0.002% FS of a lone one at every corner (`overload` row and the crossing record). The design notes give the repairs in order.

The rest of this section and its table belong to the cells before the antiblooming comparator, the degeneration bypass, the flipped follower on VCOM and the split clamp levels, all on the schematic.

The `overload` deck drives the biases, front end and CDS stages of the four channels as the block benches do (phases through 1 kOhm, the detector model with its 5 MOhm shunt on every channel). It runs four frames after wake. In the first, channel 1 carries 1.3 uA (ten times full scale) and channels 2 to 4 carry 5 nA. The second is the same frame with channel 1 at 5 nA. The third and fourth put 130 nA and 0 on channel 1, and their difference at H1 is the full scale. IN1's distance from VCOM is the worst over the integration window, from RST falling to SH falling. A neighbour's change is its H sample in the overload frame less its sample in the quiet frame, in % of that full scale. Tolerances are those of the crosstalk bench (reltol 1e-5, chgtol 1e-18).

| Figure | slow_cold | fast_hot | Criterion |
|---|---|---|---|
| IN1 worst distance from VCOM, overload (mV) | 459.3 | 57.0 | at most 1 |
| IN1 worst distance from VCOM, quiet frame (mV) | 0.05 | 0.79 | |
| H change of channels 2, 3 and 4 (% FS) | +0.390 | -1.911 | within 0.5 |
| Full scale at H (mV) | 141.0 | 172.2 | |
| Lowest G1 in the window (V) | 0.0001 | 0.023 | |
| Highest INT1 in the window (V) | 0.556 | 0.625 | |

Both corners fail the IN criterion, and fast_hot also fails the neighbour criterion. The three neighbours read the same to the last digit at each corner.

At slow_cold the loop cannot carry 1.3 uA. G1 reaches AVSS within 0.5 us of CLAMP falling (20 mV at 2.6 us, 0.1 mV from 3 us on), and the photocurrent that the injection device cannot take charges the 10 pF detector. IN1 climbs at about 0.1 V/us and ends 0.46 V above VCOM at SH (IN1 0.978 V, VCOM 0.520 V, source of the injection device 0.568 V). From that first slope the injection current tops out near 0.35 uA, so the channel saturates at roughly 2.7 times full scale. The limit is G's range. With G at AVSS, the drop across the 450 kOhm degeneration plus the injection device's Vsg must fit under IN, and at 1.3 uA the degeneration alone needs about 0.6 V (more with wcs resistors) while VCOM is 0.52 V.

At fast_hot, VCOM is 0.90 V, so the loop holds IN1 within 6 to 13 mV of VCOM while INT1 is in reset. That already misses 1 mV. Once RST falls, INT1 rises to the antiblooming level of 0.57 to 0.62 V, which is above the 0.48 V that the injection device's source had. The injection device and the cascode then lose their drop (source 0.632 V, cascode source 0.629 V, INT1 0.625 V at 8.6 us). G1 falls from 0.12 V to 0.02 V and IN1 ends 57 mV above VCOM.

The neighbours see the overload through VCOM. With channel 1 overloaded, VCOM sits 28 mV lower at slow_cold (0.522 V against 0.550 V at RST falling) and 52 mV lower at fast_hot (0.899 V against 0.951 V). What counts is its move inside the window, because every quiet IN follows VCOM and the charge on IN's capacitance to ground reaches INT. VCOM falls 2.7 mV during the window at slow_cold and rises 10.5 mV at fast_hot as channel 1 saturates, which gives +0.39% and -1.91% FS. Both imply about 0.5 to 0.6 pF from each IN to ground, against the 0.3 pF that the crosstalk budget in the architecture (Budgets, Crosstalk) assumes. This figure is our estimate from the two runs, not a measured capacitance.

We reran slow_cold once with reltol 5e-6 and a 10 ns maximum step. The neighbour figure moved from 0.3900% to 0.3908% FS and the IN figure did not move.

## VCOM output resistance

The `vcom_rout` deck holds the biases, VCOM and the core with EN high, CLAMP low and every channel at 5 nA. It prints VCOM's level, the DC change for 1.3 uA more drawn from VCOM, and the magnitude of the AC impedance at 10 kHz, 100 kHz and 1 MHz.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| VCOM (V) | 0.739 | 0.551 | 0.948 |
| 10 kHz (kOhm) | 0.53 | 0.70 | 0.63 |
| 1.3 uA step (kOhm) | 0.65 | 0.75 | 0.82 |
| 100 kHz (kOhm) | 2.2 | 2.0 | 2.7 |
| 1 MHz (kOhm) | 32.8 | 30.5 | 34.7 |

These are on commit 977569a, with 8 pF on VCOM, the standby sink off while EN is high and the split clamp levels. At 1 MHz the impedance is above that of the 8 pF alone (20 kOhm), so the follower's output turns inductive there and peaks with the decoupling; the injection loops cross near 1 MHz and their margin rose with the 8 pF (`loop`, 54.1 deg at fast_hot). With 2 pF of decoupling and before those changes the same deck gave 0.64, 0.75 and 0.79 kOhm at 10 kHz and 0.97, 0.99 and 1.88 kOhm for the step. The old follower gave 0.740, 0.550 and 0.951 V and 43, 47 and 41 kOhm at 10 kHz in the same deck.

## Two frames

The `two_frames` deck is the whole readout with its sequencer, as in the frame bench. The supplies ramp over the first microsecond, EN first rises at 5 us, and a second frame follows 100 us later (the sequencer's frame period is unchanged). Channel 1 carries 130 nA in the first frame and steps to 5 nA 50 us after the first EN rise, halfway through standby. A second copy of the readout runs in the same simulation on the same supplies and sequencer, with channel 1 at 5 nA throughout, so its first frame is the one-frame run at 5 nA. Running both in one simulation gives them the same time steps, so a difference of a few microvolts is not solver noise. Channels 2 to 4 of both copies carry 50, 100 and 130 nA. Full scale is found as in the frame bench, from the least-squares slope of the copy's four first-frame samples, times 130 nA. Tolerances are those of the frame bench (reltol 1e-4, vntol 10 uV).

| ADC1 sample | Value (V) |
|---|---|
| First frame, 130 nA | 0.55483 |
| Second frame, 5 nA after 130 nA | 0.41109 |
| One-frame run at 5 nA (copy, first frame) | 0.41109 |
| Copy, second frame, 5 nA after 5 nA | 0.41109 |

| Figure | Value |
|---|---|
| Second frame less the one-frame run | +0.0054 mV, +0.0035% FS |
| Second frame less the copy's second frame | 0 mV |
| Full scale at the ADC | 152.2 mV |

These are on commit 977569a with the extracted core. On the schematic cells of commit 58d642f the same deck gave -0.014 mV (-0.009% FS).

The review gives no number for this row. Its failing case read 24 to 49 nA for a 5 nA frame, 15 to 34% FS, and the history now moves the sample by 0.0035% FS, so the fix holds at tt. The whole-top run of 117 us took under two minutes on the schematic and 274 s with the extracted core, so the standby was not shortened. A rerun with reltol 5e-5 and a 10 ns maximum step gave -0.0147 mV against -0.0143 mV (schematic, commit 58d642f).

## Supply ramp

The `supply_ramp` deck is the whole readout without the sequencer at fast_hot. AVDD ramps from 0 to 1.32 V in 10 us and IBIAS from 0 to 1 uA with it. EN, SEL1 to SEL4 and DYRST stay at 0, and CLAMP, RST, CDS and SH follow the supply, which are their standby levels. Every detector carries 130 nA, as in the power bench, and the run continues for 40 us of standby. IBIAS is metered apart, as in the power bench, so the standby current excludes it. The deck reads the drain current that the kit's model reports for the input PMOS of each channel and each of the four reference units, which is positive from source to drain. A negative value anywhere in the run would be backward conduction.

| Figure | Value | Criterion |
|---|---|---|
| Peak AVDD current during the ramp, with IBIAS (uA) | 3.73, at the end of the ramp | |
| Peak AVDD current from 11 us on, with IBIAS (uA) | 3.56 | |
| Settled AVDD current, 40 to 50 us, with IBIAS (uA) | 2.97 | |
| Settled standby current (uA) | 1.974 | as in the power bench |
| Power bench standby current, fast_hot (uA) | 1.973 | |
| Lowest input PMOS current over the run, channels (pA) | +0.19 | not below 0 |
| Lowest input PMOS current over the run, reference units (pA) | +18.1 | not below 0 |
| Settled input PMOS current, channel and reference unit (nA) | 4.9 and 5.5 | |

These are on the schematic cells of commit 977569a; the power bench figure is from `signoff sim signoff/ambientreadout.toml power --corner fast_hot` on the same cells (extracted core). No input device conducts backwards at any time during the ramp or in standby. After the ramp, CS sits 0.9 mV below VCOM and 7.1 mV below IN1, and the channel's input drain sits 23 mV below CS (VCOM 0.847 V, CS 0.846 V, IN1 0.853 V, input drain 0.823 V, G1 0.709 V). Each input device therefore carries a few nA of subthreshold current in the forward direction. The settled standby current equals the power bench's standby figure at the same corner, so the ramp leaves the readout in the same standby state as a frame does.

## Run times

Each run is one ngspice process on one thread, on commit 977569a with the extracted core, and other simulations shared the machine. The whole target takes about eight minutes.

| Run | Corner | Wall time |
|---|---|---|
| overload (four block frames) | slow_cold | 94 s |
| overload | fast_hot | 73 s |
| two_frames (two whole readouts, 117 us) | tt | 274 s |
| supply_ramp (whole readout, 50 us, schematic) | fast_hot | 8 s |
| vcom_rout | tt, slow_cold, fast_hot | 7, 16 and 7 s |