# ambientreadout datasheet

Four-channel photodiode current readout for the optical front end of a wearable pulse oximeter, IHP SG13G2, 1.2 V. Each channel holds its photodiode near zero bias with share-buffered direct injection (one reference half at VCOM shared by the four channels through common source and gate lines), integrates on a 2 pF cap_cmim for 2.5 us, removes the reset level in a switched-capacitor CDS stage and drives a 1 pF ADC sampling capacitor through a dynamic-discharge source follower. The front end is off between LED pulses and wakes in about 3 us. A SystemVerilog sequencer makes the frame.

Where each figure comes from: every electrical figure below is from a transistor simulation; only the model's transfer curve (Typical curves) comes from the real-number model. "Extracted" means the SBDI core (`sbdi_core`) was taken from its layout with extracted wiring capacitance (no resistance), and the other blocks (bias, vcom, cds, outstage, phases) from their schematics, which are not drawn. Unless a line says otherwise, the run is the CI run (`bash .ci/run`) of commit 96585a2 in a clean clone. Corners: tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst-case passives), fast_hot (ff, 1.32 V, 70 C, best-case passives).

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

| Parameter | tt | slow_cold | fast_hot | Limit | Netlist |
|---|---|---|---|---|---|
| Injection efficiency at 5 nA after wake (CDS output against an ideal readout) | 103.02 % | 105.44 % | 105.32 % | at least 95 % | extracted |
| of which: integrator level (charge on INT against Iph x Tint, with the corner's Cint) | 98.70 % | 100.95 % | 100.40 % | | extracted |
| of which: offset current through the 5 MOhm shunt | -31.5 pA | +8.8 pA | -156.7 pA | | extracted |
| dark frame after wake (loop creep), in fC and in % of the 5 nA signal | 3.91 fC, 31.3 % | 4.24 fC, 33.9 % | 3.88 fC, 31.0 % | | extracted |
| Injection efficiency with mismatch, least and greatest of 20 samples | 99.95 to 107.23 % | 101.18 to 110.92 % | 101.97 to 109.04 % | at least 95 % | extracted |
| Leakage, INT drift with the injection device held off | 24.4 pA | 22.8 pA | 62.5 pA | | extracted, commit 977569a |
| CDS output nonlinearity at 50, 75, 100, 120 nA | 0.0019 % FS | 0.108 % FS | 0.0074 % FS | at most 1 % FS | extracted |
| Crosstalk into a quiet neighbour from a 130 nA step | 0.005 % FS | 0.078 % FS | 0.014 % FS | at most 0.5 % FS | extracted |
| Neighbours with one channel at 1.3 uA | 0.003 % FS | 0.030 % FS | 0.122 % FS | at most 0.5 % FS (project row) | extracted |
| Detector bias offset, sigma of 30 samples | 0.447 mV | | | at most 3 mV | extracted |
| Wake, EN to IN within 1 % of settled at 50 nA | 3.31 us | 3.32 us | 2.90 us | at most 5 us | extracted |
| Readout-added input noise at 10 kHz (.noise estimate) | 20.9 fA/rtHz | 20.1 fA/rtHz | 24.7 fA/rtHz | at most 40 fA/rtHz | extracted netlist, capacitance only |
| Injection loop phase margin, worst of 5 and 130 nA | 63.0 deg | 88.2 deg | 54.1 deg | at least 45 deg | extracted |
| Full scale at the ADC (130 nA) | 152.2 mV | 138.4 mV | 169.3 mV | 128 to 192 mV (project row) | extracted |
| Chain gain, slope x Cint / Tint | 0.938 | 0.938 | 0.940 | 0.7 to 1.05 (project row) | extracted |
| Whole readout, one frame: worst channel error of the ADC samples | 0.451 % FS | 0.365 % FS | 0.546 % FS | at most 3 % FS | extracted |
| Output settling to 0.1 % into 1 pF | 219.3 ns | 204.5 ns | 237.1 ns | at most 250 ns (stretch) | schematic (CDS and output stage) |
| Frame-average power, 130 nA on every channel | 9.76 uW | 8.27 uW | 11.53 uW | at most 10 uW at tt | extracted |
| Standby current | 1.55 uA | 1.44 uA | 1.97 uA | | extracted |

The power figures at slow_cold and fast_hot are from `signoff sim signoff/ambientreadout.toml power --corner slow_cold` (commit 47ff3cb) and `--corner fast_hot` (commit 977569a), on the same circuits as the CI run. **At 1.32 V the frame-average power is above 10 uW**: 11.53 uW at fast_hot, 11.03 uW at tt with 1.32 V and 11.59 uW at ff, 1.32 V, 70 C with worst-case passives (crossing record). The specification holds power at the typical corner only, where it is 9.76 uW; 10 uW at 1.32 V would allow a frame average of 7.58 uA.

Efficiency above 100 % is not a gain: the integrator gathers 98.7 % of the photocurrent's charge at tt, the detector offset adds -31.5 pA through the shunt, the loop's late charge through Cc adds about 2.4 points, and INT's wiring and junctions add 4.4 points against Cint alone (document "Efficiency, dark charge and leakage"). The dark frame is loop creep, not leakage.

Across the crossings of the ranges (ss 1.08 V 70 C; ff 1.08 V 0 C and 70 C; tt 1.08 V and 1.32 V; passives swapped at the two extreme corners), on the extracted core, the least margins are a loop phase margin of 53.3 deg (ff, 1.08 V, 70 C), an efficiency of 101.24 % (ss, bcs passives), a wake of 3.97 us (ss, 1.08 V, 70 C) and an output settling of 246.2 ns (ff, 1.32 V, 70 C, wcs passives); every locked row is met there (document "Crossing corners", commit 977569a).

## Model and sequencer

From the CI run of commit 7bf2cf3 (clean clone):

| Figure | tt | slow_cold | fast_hot | Limit | Source |
|---|---|---|---|---|---|
| Model against transistors, ADC sample at 100 nA | 0.037 % FS | 0.028 % FS | 0.021 % FS | at most 1 % FS | model, parameters from the extracted core |
| Sequencer self-checking bench failures | 0 | | | 0 | RTL and model in Icarus |
| Sequencer outputs unknown after reset (reset at every frame step and before any clock) | 0 | | | 0 | RTL in Icarus |
| Sequencer routed violations | 0 | | | 0 | stock OpenROAD flow |
| Sequencer worst setup and hold slack, slow and fast Liberty corners, 5 % derate | 98.73 ns, 0.106 ns | | | at least 0 | stock OpenROAD flow |

The sequencer maps to 134 standard cells (2,038 um2 of cells in a 140 um die). Its hold slack is just above the flow's 0.1 ns repair margin.

## Overload

With one channel at 1.3 uA (ten times full scale) the neighbours move by at most 0.122 % FS (fast_hot) and 0.186 % FS at ff, 1.08 V, 70 C, and the overloaded channel reads within 0.002 % FS of a lone frame in the next frame. An antiblooming comparator holds INT at 0.32 to 0.37 V. At 1.08 V and slow transistors the injection stack cannot carry 1.3 uA, so the overloaded IN rises by up to 344 mV (284 mV at ss with bcs passives) during that frame; the neighbours hold because each channel has its own clamp level.

## Core

The SBDI core (reference half and four channels) is drawn by `layout/sbdi_core.py` on the kit's PCells: 56,064 um2. The input PMOS, tail PMOS and mirror NMOS units sit in one common-centroid row each (half units R C1 C2 R R C3 C4 R R C4 C3 R R C2 C1 R, dummies at the ends); each channel's cascodes, injection device, antiblooming comparator and Cint sit in its own column; RSTA runs at the INT end behind an AVSS shield. Extracted: the wiring on each G is within 0.81 fF of the schematic's 10 fF and RSTA couples 0 fF into IN (`signoff run signoff/core.toml`, DRC and LVS clean, same CI run).

![sbdi_core layout](sbdi_core.png)

One frame at tt (commit ab4d86b, whole readout with the sequencer, `scripts/plots.py`):

![frame at tt](frame_tt.png)

## Typical curves

Injection efficiency after wake against photocurrent. The bench's `eta_pct` divides the CDS output by its settled 5 nA step, so it holds at 5 nA only; away from 5 nA it is plotted times 5 nA / Iph. `eta_int_pct` divides by the frame's own photocurrent and holds at every point. It is 130 to 138 % at 2 nA and 95.4 to 97.3 % from 10 to 50 nA, least 95.39 % at tt and 10 nA, against the 95 % that the specification sets at 5 nA.

![efficiency against photocurrent](efficiency_vs_current.png)

Run: commit fb097e5, `signoff sim signoff/ambientreadout.toml efficiency --corner tt,slow_cold,fast_hot --at iph1=2n,5n,10n,20n,50n --samples 0 -j 2 --out build/datasheet/eff`, extracted core.

Wake of the input node (IN1 against VCOM) and the injection gate G1 at 50 nA, from EN rising.

![wake of IN1 and G1](wake.png)

Run: commit 23f7390, `signoff sim signoff/ambientreadout.toml wake --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/datasheet/wake`, extracted core.

Output settling of a zero read into the 1 pF ADC load after a full-scale frame, from SEL rising, with the 0.1 % band.

![output settling](settling.png)

Run: commit 23f7390, `signoff sim signoff/ambientreadout.toml settling --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/datasheet/settling`, schematic (the bench holds only a CDS stage and an output stage).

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
