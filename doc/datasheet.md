# ambientreadout datasheet

Four-channel photodiode current readout for the optical front end of a wearable pulse oximeter, IHP SG13G2, 1.2 V. Each channel holds its photodiode near zero bias with share-buffered direct injection (one reference half at VCOM shared by the four channels through common source and gate lines), integrates on a 2 pF cap_cmim for 2.5 us, removes the reset level in a switched-capacitor CDS stage and drives a 1 pF ADC sampling capacitor through a dynamic-discharge source follower. The front end is off between LED pulses and wakes in about 3 us. A SystemVerilog sequencer makes the frame.

Where each figure comes from: every electrical figure below is from a transistor simulation; only the model's transfer curve (Typical curves) comes from the real-number model. "Extracted" means the SBDI core (`sbdi_core`) was taken from its layout with extracted wiring capacitance (no resistance), and the other blocks (bias, vcom, cds, outstage, phases) from their schematics, which are not drawn. Unless a line says otherwise, the run is `signoff run signoff/ambientreadout.toml` of commit 2241725, the configuration that CI runs. Corners: tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst-case passives), fast_hot (ff, 1.32 V, 70 C, best-case passives).

## Pins

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | 1.08 to 1.32 V |
| IBIAS | input | bias current, 1 uA into the pin from AVDD |
| IN1 to IN4 | analog | photodiode anodes; each photodiode sits between VCOM and INk |
| VCOM | analog output | detector common, about 0.55 to 0.95 V over the corners; 8 pF of on-chip decoupling |
| EN, CLAMP, RST, CDS, SH | logic input | frame phases, from the sequencer, AVDD swing |
| SEL1 to SEL4, DYRST | logic input | read select and output discharge, from the sequencer |
| OUT1 to OUT4 | analog output | CDS outputs, each into a 1 pF ADC sampling capacitor through the ADC's switch |

The sequencer (`rtl/sequencer.sv`, 8 MHz clock, reset `rst_n`, `start`) drives EN, CLAMP, RST, CDS, SH, SEL1 to SEL4, DYRST and four ADC strobes.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply AVDD | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Photocurrent, full scale | 0 to 130 nA (ten times full scale is tolerated, see Overload) |
| Detector | 10 pF with a 5 MOhm shunt (the specification's bench model) |
| Bias current | 1 uA |
| ADC load | 1 pF through a transmission gate under 7 kOhm (the settling bench uses 6/12 um at 0.13 um) |
| First frame after power-up | The first START comes at least 4 us after AVDD and IBIAS reach their range, as in the frame bench. A frame started as the supply comes up reads low and fails the efficiency row. |
| Photocurrent timing | The efficiency figures hold for a photocurrent present from EN rising (the benches hold it from standby). A photocurrent (an LED) that starts with the integration window reads low and fails the efficiency row. |

## Frame

One frame is 96 steps of the 125 ns clock after START, repeated every 100 us:

| Step | Time | Event |
|---|---|---|
| 0 | 0 | EN rises: the front end wakes, inputs clamped to their clamp levels, G parked |
| 12 | 1.5 us | CLAMP falls: the injection loops take the inputs |
| 40 | 5.0 us | RST falls |
| 41 | 5.125 us | CDS falls: reset level held; integration window starts |
| 61 | 7.625 us | SH falls: sample held; window 2.5 us |
| 62 | 7.75 us | EN falls, CLAMP and RST rise: front end back in standby |
| 63 to 94 | 7.875 to 11.875 us | four read slots of 1 us: DYRST in the first step, SEL in steps 1 to 6, the ADC strobe in steps 0 to 5 |

## Electrical characteristics

Every figure below is from the clean-clone CI run of commit edb4143 (`signoff run signoff/ambientreadout.toml`, the core extracted, the other blocks from their schematics), unless its row names another run.

| Parameter | tt | slow_cold | fast_hot | Limit | Netlist |
|---|---|---|---|---|---|
| Injection efficiency at 5 nA after wake (CDS output against an ideal readout) | 103.74 % | 105.02 % | 108.54 % | at least 95 % | extracted |
| of which: integrator level (charge on INT against Iph x Tint, with the corner's Cint) | 98.33 % | 98.89 % | 101.90 % | | extracted |
| of which: offset current through the 5 MOhm shunt | -56.5 pA | -5.9 pA | -241.4 pA | | extracted |
| dark frame after wake (loop creep, offset and leakage) | 4.42 fC | 4.44 fC | 4.96 fC | at most 1 fC (project row, pending) | extracted |
| Dark-subtracted transfer at 2 nA after wake | 53.4 % | 54.6 % | 53.6 % | 95 to 105 % (project row, pending) | extracted |
| Injection efficiency with mismatch, least of 20 samples (sampled bench, reltol 1e-4) | 100.71 % | | | at least 95 % at every corner | extracted |
| Leakage into INT (model bench) | 40.1 pA | 52.7 pA | 192.0 pA | | extracted |
| Nonlinearity at 50, 75, 100, 120 nA, read at the CDS hold node H (75 ns after SH falls, before the output stage) | 0.0021 % FS | 0.0113 % FS | 0.0106 % FS | at most 1 % FS | extracted |
| Nonlinearity through 130 nA, read at H as above | 0.0037 % FS | 0.0194 % FS | 0.0180 % FS | at most 1 % FS (project row) | extracted |
| Crosstalk into a quiet neighbour, 130 nA step swept through the frame, rising and falling, read at H as above | 0.0118 % FS | 0.0129 % FS | 0.0132 % FS | at most 0.5 % FS | extracted |
| Neighbours with one channel at 1.3 uA | 0.185 % FS | 0.029 % FS | 0.243 % FS | at most 0.5 % FS (project row) | extracted |
| INT of the overloaded channel: overshoot over its held level, and its peak-to-peak over the window's last us | 77.7, 0.24 mV | 81.2, 3.55 mV | 60.2, 0.04 mV | | extracted |
| Change of the output from a 10 mV AVDD step inside the window, 5 and 130 nA | 0.160 % FS | 0.091 % FS | 0.167 % FS | at most 0.1 % FS (project row, pending) | extracted |
| Detector bias offset, sigma of 30 samples | 0.428 mV | | | at most 3 mV | extracted |
| Wake, EN to IN within 1 % of settled at 50 nA | 2.47 us | 2.58 us | 2.47 us | at most 5 us | extracted |
| Wake, EN to the injection current within 1 % of settled at 50 nA | 3.01 us | 3.03 us | 4.03 us | at most 5 us (project row) | extracted |
| VCOM ring, largest excursion from 1 us after CLAMP falls | 2.68 mV | 3.00 mV | 1.92 mV | | extracted |
| Readout-added input noise at 10 kHz (.noise estimate) | 20.7 fA/rtHz | 19.8 fA/rtHz | 24.7 fA/rtHz | at most 40 fA/rtHz | extracted netlist, capacitance only |
| Injection loop phase margin, worst of 5 and 130 nA | 55.5 deg | 63.6 deg | 51.7 deg | at least 45 deg | extracted |
| Injection loop gain at 130 nA, low frequency | 62.1 dB | 46.0 dB | 61.8 dB | at least 40 dB (project row) | extracted |
| VCOM follower phase margin, worst of 5 and 130 nA, and its crossing | 61.6 deg, 1.28 MHz | 64.1 deg, 1.39 MHz | 57.6 deg, 1.10 MHz | at least 45 deg | extracted |
| G park buffer phase margin, and its crossing | 92.7 deg, 12.6 MHz | 90.9 deg, 11.1 MHz | 111.3 deg, 21.2 MHz | at least 45 deg | extracted |
| Full scale at the ADC (130 nA) | 146.3 mV | 133.5 mV | 162.1 mV | 128 to 192 mV (project row) | extracted |
| Chain gain, slope x Cint / Tint | 0.902 | 0.905 | 0.900 | 0.7 to 1.05 (project row) | extracted |
| Whole readout, one frame: worst channel error of the ADC samples against a line through 5, 50, 100 and 130 nA (the figure at the outputs) | 0.060 % FS | 0.053 % FS | 0.030 % FS | at most 3 % FS | extracted |
| Read error, worst slot at 1 MHz against the same read held 4 us | 0.0149 % FS | 0.0032 % FS | 0.0523 % FS | at most 0.1 % FS (project row) | extracted |
| Read error at 2 MHz | 0.0122 % FS | 0.0127 % FS | 0.0608 % FS | | extracted |
| Spread of four channels at 50 nA (systematic; no mismatch) | 0.0013 % FS | 0.0056 % FS | 0.0048 % FS | at most 0.1 % FS (project row) | extracted |
| Output settling to 0.1 % into 1 pF from SEL rising, slowest slot at 2 MHz | 153.0 ns | 169.0 ns | 192.0 ns | at most 250 ns (stretch) | extracted |
| Output settling at 1 MHz, slowest slot | 149.7 ns | 149.1 ns | 177.0 ns | | extracted |
| Frame-average power of AVDD and IBIAS, 130 nA on every channel (the sequencer's power on its logic supply DVDD is not included) | 9.09 uW | | | at most 10 uW at tt | extracted |
| Standby current, without the 1 uA IBIAS input | 0.93 uA | | | | extracted |

The power bench runs at tt only. At slow_cold and fast_hot power was last run on commit 2241725, before the read path's own bias took three quarters of the PBO current out of standby: 8.31 and 11.68 uW. **At 1.32 V the frame-average power was then above 10 uW**: 11.68 uW at fast_hot, 11.06 uW at tt with 1.32 V and 11.77 uW at ff, 1.32 V, 70 C with worst-case passives (crossing record). The specification holds power at the typical corner only; 10 uW at 1.32 V would allow a frame average of 7.58 uA.

The random part of the spread between channels is not in the table. From the kit's mismatch coefficients, two channels' read paths differ by about 0.93 mV (0.7 % FS) as an estimate, not a run; an ambient-subtracted reading removes it with the rest of a channel's offset.

## Read timing

The channels are read one after another after EN falls, one slot each. A slot starts with DYRST for one clock step, which empties OUT and the level shifter's output and turns the channel's read mirror on; the sequencer closes the ADC switch at the same time, so the 1 pF starts from the discharged output. SEL rises one step later and the sample is taken when the ADC switch opens. Settling counts from SEL rising.

| Event, from the slot's start | 1 MHz (8 steps) | 2 MHz (4 steps) |
|---|---|---|
| DYRST high | 0 to 125 ns | 0 to 125 ns |
| ADC switch closed | 0 to 750 ns | 0 to 375 ns |
| SEL high | 125 to 875 ns | 125 to 437.5 ns |
| Time from SEL rising to the sample | 625 ns | 250 ns |


Efficiency above 100 % is not a gain: at tt the integrator gathers 98.3 % of the photocurrent's charge against the corner's Cint, INT's wiring, junctions and the CDS stage's load add 5.7 points against Cint alone (the node, 2.12 pF against 2.00 pF, reads 103.9 %), and the detector offset draws -56.5 pA through the shunt (document "Efficiency, dark charge and leakage"). The dark frame after wake (4.4 to 5.0 fC) is mostly loop creep through Cc; at fast_hot the offset current (-241 pA) and the leakage into INT (192 pA) add to it.

Across the crossings of the ranges (ss 1.08 V 70 C; ff 1.08 V 0 C and 70 C; tt 1.08 V and 1.32 V; passives swapped at the two extreme corners), on the extracted core, the least margins are a loop phase margin of 51.3 deg (ff, 1.08 V, 70 C), a loop gain at 130 nA of 54.3 dB (ss, bcs passives), an efficiency of 101.36 % (ss, bcs passives), a wake of 3.82 us (ss, 1.08 V, 70 C), a wake of the injection current of 4.62 us (tt, 1.32 V), overload neighbours at 0.378 % FS (ff, 1.08 V, 70 C) and an output settling of 246.2 ns (ff, 1.32 V, 70 C, wcs passives); every locked row is met there (document "Crossing corners", commit 2241725). Those crossings ran before the VCOM follower's nulling resistor and the read path's own bias were built and were not rerun after them.

## Model and sequencer

From the run of commit 2241725:

| Figure | tt | slow_cold | fast_hot | Limit | Source |
|---|---|---|---|---|---|
| Model against transistors, ADC sample at 100 nA | 0.030 % FS | 0.046 % FS | 0.057 % FS | at most 1 % FS | model, parameters from the extracted core |
| Sequencer self-checking bench failures | 0 | | | 0 | RTL and model in Icarus |
| Sequencer outputs unknown after reset (reset at every frame step and before any clock) | 0 | | | 0 | RTL in Icarus |
| Sequencer routed violations | 0 | | | 0 | stock OpenROAD flow |
| Sequencer worst setup and hold slack, slow and fast Liberty corners, 5 % derate | 98.73 ns, 0.106 ns | | | at least 0 | stock OpenROAD flow |

The sequencer maps to 134 standard cells (2,038 um2 of cells in a 140 um die). Its hold slack is just above the flow's 0.1 ns repair margin.

## Overload

With one channel at 1.3 uA (ten times full scale) the neighbours move by at most 0.250 % FS (fast_hot; 0.222 % at tt, 0.024 % at slow_cold) and 0.378 % FS at ff, 1.08 V, 70 C, and the overloaded channel reads within 0.004 % FS of a lone frame in the next frame (run of commit 2241725 and its crossings). An antiblooming comparator holds INT near VATB. At 1.08 V and slow transistors the injection stack cannot carry 1.3 uA, so the overloaded IN rises by up to 222 mV during that frame at slow_cold; the neighbours hold because each channel has its own clamp level.

## Core

The SBDI core (reference half and four channels) is drawn by `layout/sbdi_core.py` on the kit's PCells: 61,802 um2. The input PMOS, tail PMOS and mirror NMOS units sit in one common-centroid row each (half units R C1 C2 R R C3 C4 R R C4 C3 R R C2 C1 R, dummies at the ends); each channel's cascodes, injection device, antiblooming comparator and Cint sit in its own column; RSTA runs at the INT end behind an AVSS shield. Extracted: the wiring on each joined G and GA node is 9.79 fF against the schematic's 10 fF and RSTA couples 0 fF into IN (`signoff run signoff/core.toml` on commit 2241725, DRC and LVS clean).

![sbdi_core layout](sbdi_core.png)

One frame at tt (commit ab4d86b, whole readout with the sequencer, `scripts/plots.py`):

![frame at tt](frame_tt.png)

## Typical curves

Injection efficiency after wake against photocurrent. The bench's `eta_pct` divides the CDS output by its settled 5 nA step, so it holds at 5 nA only; away from 5 nA it is plotted times 5 nA / Iph. `eta_int_pct` divides by the frame's own photocurrent and holds at every point. It is 130 to 138 % at 2 nA and 95.4 to 97.3 % from 10 to 50 nA, least 95.39 % at tt and 10 nA, against the 95 % that the specification sets at 5 nA.

![efficiency against photocurrent](efficiency_vs_current.png)

Below it, the frame's input charge beyond Iph t (eta_pct times 5 nA times the window, less Iph times the window), with the dark frame after wake at 0 nA: the loop's late charge, the offset current and the leakage, 4.4 to 5.0 fC in the dark frame.

Run: commit 2241725, `signoff sim signoff/ambientreadout.toml efficiency --corner tt,slow_cold,fast_hot --at iph1=2n,5n,10n,20n,50n --samples 0 -j 8 --out build/datasheet/eff` (the `datasheet-plots` target runs it with -j 2), then `scripts/datasheet_plots.py`, extracted core.

Wake of the input node (IN1 against VCOM) and the injection gate G1 at 50 nA, from EN rising.

![wake of IN1 and G1](wake.png)

Run: commit 2241725, `signoff sim signoff/ambientreadout.toml wake --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/datasheet/wake`, extracted core.

Output settling of the slowest slot at 2 MHz into the 1 pF ADC load at each corner, from SEL rising, against the same read held 4 us, with the 0.1 % band.

![output settling](settling.png)

Run: the settling bench's folders of the clean-clone CI run of commit edb4143, plotted by `read_settling` and `plot_settling` of `scripts/datasheet_plots.py`; extracted core, the whole chain with the `phases` cell. Only the slowest slot of each corner is drawn; a curve of every slot was not made.

Transfer of the real-number model (channel 1, ADC sample against photocurrent) and its residual from the straight line over 50 to 120 nA, at the three corners. Each corner's parameters come from the model bench's transistor runs on the extracted core; the model agrees with the transistors within 0.021 to 0.037 % FS at 100 nA in the same run. Below 5 nA the residual rises to 1.0 to 1.3 % FS at 0 nA, which is the loop's creep after wake, a term of the model that holds only below 2 nA.

![model transfer and residual](model_transfer.png)

Run: commit 340ae81, `make model-curves` (`signoff sim signoff/ambientreadout.toml model --corner tt,slow_cold,fast_hot -j 3`, then `scripts/model_curves.py`), model with parameters from the extracted core.

The efficiency, wake and settling plots are made by `scripts/datasheet_plots.py` (`make datasheet-plots` reruns the benches and renews them), the model's by `scripts/model_curves.py` (`make model-curves`).

## Application notes

- Connect each photodiode between VCOM and its INk, with the anode on INk, so that the photocurrent flows from VCOM into INk. VCOM is an output of the readout; load it with nothing else.
- IBIAS takes 1 uA from AVDD; the biases scale with it.
- The stretch settling figure assumes an ADC switch of under 7 kOhm at 0.55 V; a 2/4 um transmission gate reached 22 kOhm at slow_cold and adds a 20 ns pole.
- The readout is off while EN is low; the inputs stay clamped to their clamp levels a few mV above VCOM and the detectors' charge returns to VCOM.

## Not verified

- The model's agreement is judged at 100 nA, which is one of the transistor points its efficiency slope and linearity line are fitted through (document "Model parameters and agreement"); below 50 nA the model is not compared with the transistors.
- Only wiring capacitance of the core is extracted; wire resistance is not. Bias, vcom, cds, outstage and phases are not drawn.
- Noise is a `.noise` estimate; no transient noise run was made.
- The standby operating point at slow_cold converges only through ngspice's transient fallback in the efficiency and linearity decks (design notes).
- The sequencer's routed block is timed by the stock flow at its own slow and fast corners with one parasitics set; the readout and the sequencer were not simulated together after routing.
