# ambientreadout

ambientreadout is a four-channel photodiode current readout for the optical front end of a wearable pulse oximeter, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 70 C). Each channel holds its detector at zero bias with share-buffered direct injection (SBDI), integrates the photocurrent on a 2 pF cap_cmim for 2.5 us, removes the reset level in a switched-capacitor CDS stage and drives a 1 pF ADC sampling capacitor through a dynamic-discharge source follower. The front end is off between LED pulses and wakes in under 5 us. A SystemVerilog sequencer makes the frame.

```
  IBIAS ──► bias ──► VBPT, VCN, VATB, PBO
  EN CLAMP RST CDS SH SEL1-4 DYRST ──► phases ──► switch phases (true and complement)
            vcom ──► VCOM (flipped follower, 8 pF, nulling resistor), VCLP1-4 (one clamp level a channel), GPARK, VCP

  ┌─ sbdi_core (drawn: layout/sbdi_core.py) ────────────────────────────────────────────────┐
  │ refhalf: 4 reference units at VCOM ══ CS, CG shared by the four channels                │
  │ frontend x4:                                                                            │
  │   IN ─► input PMOS + cascode, cascoded NMOS mirror load ─► GA ══ G (joined in the top)  │
  │   G ─► PMOS injection 32/0.5 (250 kOhm rppd degeneration, bypass, Cc 0.18 pF to IN)     │
  │     ─► cascode ─► INT (2 pF Cint, reset; antiblooming comparator and sink)              │
  └─────────────────────────────────────────────────────────────────────────────────────────┘
  INT ─► cds x4 (4 pF Ccds, sample switch, 70 fF hold) ─► H ─► outstage x4 (PMOS shifter on its own
         read mirror, NMOS follower, dynamic discharge) ─► OUT1-4
```

One reference half at VCOM serves the four channels through the shared source (CS) and mirror gate (CG) lines, so each channel's output depends only on its own input (Wu and Hsieh, "New design techniques for a complementary metal-oxide semiconductor current readout integrated circuit for infrared detector arrays", section 2). The output stage follows section 3 of the same paper.

## Results

Every figure in the first table is from the clean-clone CI run (`bash .ci/run`) of commit edb4143, as signoff wrote it to `build/signoff/ambientreadout/spec/table.md`; "Worst" is the worst of tt, slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). Every bench that holds the front end instantiates `sbdi_core`, which signoff takes from its layout and extracts (capacitance only); the other blocks (bias, vcom, cds, outstage, phases) are not drawn and run from their schematics with estimated wire loads. signoff therefore labels every row "met on the schematic", and the Netlist column says what the core was. The settling bench runs the whole chain (the top cell with its `phases` buffers, front end, bias, VCOM, CDS and output stages) and reads every slot after EN falls. The model row compares the real-number model with the transistors at each corner; the sequencer rows come from Icarus and from the stock OpenROAD flow, which have no analog corner. The sizing row compares the cells' sizes with `scripts/size.py`.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Injection efficiency at 5 nA, after wake | at least 95 | 103.74 | % | tt | extracted core | met |
| Injection efficiency at 5 nA (stretch) | at least 98 | 103.74 | % | tt | extracted core | met (stretch) |
| CDS output nonlinearity at 50, 75, 100 and 120 nA | at most 1 | 0.011257 | % FS | slow_cold | extracted core | met |
| Crosstalk into a quiet neighbour from a 130 nA step | at most 0.5 | 0.013194 | % FS | fast_hot | extracted core | met |
| Detector bias offset, sigma over mismatch | at most 3 | 0.42769 | mV | tt, sigma of 30 samples | extracted core | met |
| Enable to input node within 1% of settled, 50 nA | at most 5 | 2.5822 | us | slow_cold | extracted core | met |
| Readout-added input noise current at 10 kHz (.noise estimate) | at most 40 | 24.732 | fA/rtHz | fast_hot | `.noise` on the extracted core's netlist | met |
| Average power over a 100 us frame | at most 10 | 9.0877 | uW | tt | extracted core | met |
| Output settling to 0.1% into the 1 pF ADC load (2 MHz readout, stretch) | at most 250 | 192 | ns | fast_hot | extracted core | met (stretch) |
| Whole readout, one frame: worst channel error of the ADC samples, typical | at most 3 | 0.059637 | % FS | tt | extracted core | met |
| Whole readout, one frame: worst channel error of the ADC samples | at most 3 | 0.059637 | % FS | tt | extracted core | met |
| Injection loop phase margin, worst of 5 nA and 130 nA | at least 45 | 51.665 | deg | fast_hot | extracted core | met |
| VCOM follower loop phase margin, loaded by the four detectors and its decoupling | at least 45 | 57.64 | deg | fast_hot | extracted core | met |
| G park buffer loop phase margin, loaded by the four G nodes | at least 45 | 90.889 | deg | slow_cold | extracted core | met |
| Real-number model against transistors, CDS output at 100 nA | at most 1 | 0.088386 | % FS | fast_hot | model, parameters from the extracted core | met |
| Sequencer self-checking bench failures | at most 0 | 0 | count | no corner | RTL and model in Icarus | met |
| Sequencer outputs unknown after reset | at most 0 | 0 | count | no corner | RTL in Icarus | met |
| Sequencer routed violations | at most 0 | 0 | count | routed once | stock OpenROAD flow | met |
| Sequencer worst setup slack, slow and fast | at least 0 | 98.73 | ns | slow Liberty corner | stock OpenROAD flow, 5% derate | met |
| Sequencer worst hold slack, slow and fast | at least 0 | 0.1062 | ns | fast Liberty corner | stock OpenROAD flow, 5% derate | met |
| Worst slot's ADC sample at 1 MHz against the same read held for 4 us, every slot after EN falls | at most 0.1 | 0.052315 | % FS | fast_hot | extracted core | met |
| Spread of the four channels' ADC samples at 50 nA, read one after another at 1 MHz | at most 0.1 | 0.0055532 | % FS | slow_cold | extracted core | met |
| Chain gain from Cint to the ADC samples, with its sign (slope x Cint / Tint) | at least 0.7, at most 1.05 | 0.90516 | V/V | slow_cold | extracted core | met |
| ADC sample change at 130 nA against the specification's 0.16 V; +-20% holds the cap_cmim corner of +-10% and the chain gain | at least 128, at most 192 | 133.48 | mV | slow_cold | extracted core | met |
| Injection efficiency at 5 nA after wake, with mismatch: an offset that places the balance point above the clamp level must not stall the loop | at least 95 | 100.71 | % | tt sample 20 | extracted core | met |
| Charge of a dark frame after wake against the zero-charge frame, referred to the input through the settled chain | at most 1 | 4.9565 | fC | fast_hot | extracted core | missed (pending) |
| Dark-subtracted transfer at 2 nA after wake (2 nA frame less the dark frame) against the settled chain's response to 2 nA | at least 95, at most 105 | 53.366 | % | tt | extracted core | missed (pending) |
| Injection loop gain at low frequency at 130 nA (full scale) | at least 40 | 46.019 | dB | slow_cold | extracted core | met |
| CDS output nonlinearity at 50, 75, 100, 120 and 130 nA, through full scale | at most 1 | 0.019424 | % FS | slow_cold | extracted core | met |
| Worst CDS output change from a 10 mV AVDD step inside the integration window, channels at 5 and 130 nA | at most 0.1 | 0.16724 | % FS | fast_hot | extracted core | missed (pending) |
| Enable to injection current (slope of INT) within 1% of settled, 50 nA | at most 5 | 4.0261 | us | fast_hot | extracted core | met |
| Worst neighbour change with one channel at ten times full scale, against the same frame without the overload | at most 0.5 | 0.24255 | % FS | fast_hot | extracted core | met |
| Main sizes in cells/ that differ from scripts/size.py by more than their rounding; typical, because the sizes are derived at typical and the slow_cold headroom comes from the plan's kit DC points | at most 0 | 3 | count | tt | sizes of the cells (schematic) against kit sweeps | missed (pending) |

The two nonlinearity rows and the crosstalk row are read at the CDS hold node H, 75 ns after SH falls, before the output stage, its read and the ADC switch. The whole-readout frame rows, whose line-fit error is taken on the ADC samples, are the figures at the outputs. The power row covers AVDD and IBIAS and leaves out the sequencer's power on its logic supply (DVDD). The efficiency rows hold only under the datasheet's "Operating conditions" for the first frame after power-up and for when the photocurrent starts.

The run ended `SIGNOFF OPEN ambientreadout` (27 of 31 items of its spec check; every failure is a pending row: `dark_charge`, `efficiency_2na`, `supply_step` and `sizes_off`) and `SIGNOFF PASS core`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is pending. The run also caught the planted faults, each a patch applied to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/rsta_beside_in1.patch` | RSTA drawn in the input band beside IN1 | `rsta_coupling` (core) |
| `tests/faults/vcom_nulling_left_out.patch` | the VCOM follower's 120 kOhm nulling resistor left out, so the Miller capacitor returns straight to VCOM | `vcom_follower_phase_margin` |
| `tests/faults/ccds_decimal_slip.patch` | the CDS series capacitor 5.164 um square instead of 51.64 um, which also moves the model's gain | `transfer` |
| `tests/faults/dyrst_not_reset.patch` | DYRST left out of the sequencer's reset branch | `sequencer_reset` |

The datasheet is `doc/datasheet.md`; the model, its parameters and its agreement are in the document "Model parameters and agreement".

Efficiency above 100% is the sum of parts that the bench prints apart (document "Efficiency, dark charge and leakage"). In the same run at tt the integrator gathers 98.33% of 5 nA times the window (`eta_int_pct`, against the corner's measured Cint), the detector offset drives -56.5 pA through the 5 MOhm shunt, and a dark frame after wake still delivers 4.42 fC of loop creep; at slow_cold and fast_hot the integrator reads 98.89% and 101.90%, with -5.9 and -241.4 pA through the shunt. The model bench reads 40, 53 and 192 pA of leakage into INT (tt, slow_cold, fast_hot).

### The drawn core

`layout/sbdi_core.py` draws `sbdi_core` (the reference half and four channels) with the kit's PCells: input PMOS, tail PMOS and mirror NMOS units in one common-centroid row each with dummies at the ends, each channel's cascodes, injection device (32/0.5 in 8 fingers), degeneration (one rppd bent into 22 legs), antiblooming comparator and Cint in its own column, and RSTA at the INT end behind an AVSS shield. GA's cascode drains face each other with no track, and the loop devices' stripes meet only at their bus ends. `signoff run signoff/core.toml` on commit 2241725 passed DRC (kit deck), LVS, extraction and its two rows:

| Row (own, `signoff/core.toml`) | Limit | Figure | Netlist |
|---|---|---|---|
| Wiring capacitance on the joined node Gk with GAk against the schematic's 10 fF, worst channel | within 10 fF | -0.21 fF (9.79 fF) | extracted |
| Wiring capacitance from RSTA to each IN, worst channel | at most 0.1 fF | 0 fF | extracted |
| Core area | | 61,802 um2 | layout |

Its planted fault (`tests/faults/rsta_beside_in1.patch`, an RSTA track drawn beside IN1) was caught by the RSTA row. `doc/sbdi_core.png` is the drawn core, made by `scripts/layout_png.py` (`make layout-png`):

![sbdi_core layout](doc/sbdi_core.png)

### The sequencer through the flow

`flow/run_flow.sh` takes `rtl/sequencer.sv` through the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` for the ihp-sg13g2 platform, from synthesis (Yosys with `read_slang`) to the routed and filled layout, in a work folder under the bench's run folder (or `build/flow` when run by hand). Its settings are in `flow/config.mk`. The die is 140 um square with a 100 um core, so that the power ring fits. The flow times and repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with 5% early and late derates and a hold margin of 0.1 ns. The port delays in `flow/constraint.sdc` count from the mean clock arrival at the registers, so the constraints are read again once the clock tree is built and timing is repaired after that (`flow/post_cts.tcl`). After the final report the flow writes each corner's worst setup and hold slack, and `scripts/flow_figures.py` prints the worst of the two corners together with the router's DRC and antenna violations.

The flow bench runs in CI; the figures in the results table are from the CI run of commit edb4143 named above.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Sequencer routed violations | at most 0 | 0 | |
| Sequencer worst setup slack, slow and fast | at least 0 | 98.73 ns | slow |
| Sequencer worst hold slack, slow and fast | at least 0 | 0.106 ns | fast |

The sequencer maps to 134 standard cells (2,038 um2). The 125 ns clock leaves a wide setup margin. The repair after the clock tree found no setup or hold violation against its 0.1 ns hold margin. The run took 74 s of wall time on two threads. The flow's `make lvs` is not run, because it fails as installed.

### Crossings

`make -j8 crossings` ran every block's shortest bench at the seven crossings of the specification's ranges on the extracted core (commit 2241725; document "Crossing corners"). Every locked row that applies there is met; the least margins are:

| Figure | Limit | Worst crossing | Value |
|---|---|---|---|
| Loop phase margin | at least 45 deg | ff, 1.08 V, 70 C | 51.3 deg |
| Loop gain at 130 nA (own row) | at least 40 dB | ss, 1.08 V, 0 C, bcs passives | 54.3 dB |
| Injection efficiency | at least 95 % | ss, 1.08 V, 0 C, bcs passives | 101.36 % |
| Wake | at most 5 us | ss, 1.08 V, 70 C | 3.82 us |
| Wake of the injection current (own row) | at most 5 us | tt, 1.32 V | 4.62 us |
| Crosstalk, at H | at most 0.5 % FS | ss, 1.08 V, 70 C | 0.014 % FS |
| Overload, neighbours (own row) | at most 0.5 % FS | ff, 1.08 V, 70 C | 0.378 % FS |
| Output settling (stretch) | at most 250 ns | ff, 1.32 V, 70 C, wcs passives | 246.2 ns |
| Frame error | at most 3 % FS | ff, 1.08 V, 70 C / ff, 1.32 V, 70 C, wcs | 0.51 % FS |
| Frame power, AVDD and IBIAS (limit at typical only) | 10 uW | tt, 1.32 V / ff, 1.32 V, 70 C, wcs | 11.06 / 11.77 uW, above 10 |

The dark charge (3.61 to 6.10 fC) and eta2 (50.8 to 55.7%) are missed at every crossing, as at the locked corners. These crossings ran before the VCOM follower's nulling resistor and the read path's own bias were built, and `make crossings` was not rerun after them. For the two changes, the independent readings ran `vcom_loop`, `wake`, `loop`, `overload`, `settling` and `frame` at some of the crossings (design review rows X1 to X3 and Y1 to Y4): the follower keeps 56.4 deg at ff, 1.08 V, 70 C with the loop cut at XMf2's gate, and the settling bench, before it drove the `phases` cell, read a read error of 0.031% FS and 176 ns at ff, 1.08 V, 70 C.

Rows and parts still open are listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `bias`, `vcom`, `refhalf`, `frontend`, `sbdi_core`, `cds`, `outstage`, `phases`, and the top `ambientreadout` |
| `layout/sbdi_core.py` | the drawn core: a klayout.db script that places the kit's PCells and draws straight wires on fixed tracks |
| `rtl/sequencer.sv` | the frame sequencer (8 MHz clock, START, EN, CLAMP, RST, CDS, SH, SEL1-4, DYRST, ADC strobes) |
| `flow/` | the sequencer's run through the stock OpenROAD flow: script, flow settings, constraints and the flow's own Tcl steps |
| `benches/` | plain ngspice decks, one a figure, and their shared includes in `benches/common/` |
| `scripts/` | measurement scripts run after decks (`measure.py`), the flow's figures (`flow_figures.py`), the core's wiring capacitance (`core_caps.py`), the main sizes from the specification and the kit's devices (`size.py`, the `sizing` bench), the plot script and the layout picture script |
| `tests/` | pytest tests of the measurement scripts and the sequencer |
| `signoff/` | the signoff configurations (`ambientreadout.toml` for the rows, `core.toml` for the drawn core), the locked limits they include, and the pending list |
| `doc/` | design review table and design notes |

## Tools

The project needs `signoff`, the sign-off command installed on this machine kind, together with ngspice 45, Icarus Verilog 13, KLayout 0.30 (drawing and DRC), Magic and netgen (extraction and LVS), OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's flow) and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list. Python 3 with numpy, pytest and matplotlib runs the scripts and tests, and `scripts/size.py` looks its device data up with pygmid (with scipy).

| Command | What it does |
|---|---|
| `make` | builds the sequencer and runs one whole-readout frame at tt, with plots in `build/plots/` |
| `make layout` | draws the core into `build/gds/sbdi_core.gds` with KLayout (`make layout-png` also renews `doc/sbdi_core.png`) |
| `make test` | what CI runs: the RTL build and the layout, `python3 -m pytest -q tests`, then `signoff run` on every configuration in `signoff/`; it fails unless each verdict is PASS or OPEN |
| `bash .ci/run` | CI: checks the tools, installs missing Python packages, runs `make test` with an empty HOME |

## Run times

The clean-clone CI run of commit 9185483 on an 8-core machine took 1796 s of wall time for `make test` (29.9 min) and 11695 s of CPU time (194.9 CPU minutes), as `.ci/run` prints them: `signoff run signoff/ambientreadout.toml` 1735 s of wall and 11612 s of CPU time, `signoff/core.toml` 16 s and 33 s, the rest pytest and the layout. Against the run folders' times, the 60 samples of the efficiency row with mismatch took 5939 s, supply 912 s, the nominal efficiency bench 858 s, the model bench 829 s, settling 810 s, crosstalk 475 s, the 30 offset samples 441 s, linearity 316 s, and every other bench under 170 s at its three corners. The same circuits and benches took 136.7 CPU minutes in the clean-clone run of commit fb7cc20 on an earlier machine (commits since change only documents), so this run is above the 150 CPU minutes that CI may take. The efficiency bench at tt took 274 s run alone here, as inside the CI run, so the machine is slower per core and was not overloaded by the parallel runs. The sampled efficiency bench computes only the frames its row reads, and crosstalk, linearity and offset run at reltol 1e-4 (design notes, "Sampled efficiency runs" and "Tolerances against CPU time").

`make frame` leaves `build/plots/frame.png`; `doc/frame_tt.png` is a copy of it from a run at commit ab4d86b (outputs, ADC samples, INT1, H1, EN and SH), generated by `scripts/plots.py`.

Records outside CI: `make records` runs the design review's overload, VCOM output resistance, two-frame and supply-ramp cases (`doc/records.md`, about 8 minutes), and `make -j8 crossings` (18.6 minutes at commit 2241725) runs every block's shortest bench at the crossings of the specification's ranges, from the locked corners with `--at` (`doc/crossings.md`).
