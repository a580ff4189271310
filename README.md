# ambientreadout

ambientreadout is a four-channel photodiode current readout for the optical front end of a wearable pulse oximeter, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 70 C). Each channel holds its detector at zero bias with share-buffered direct injection (SBDI), integrates the photocurrent on a 2 pF cap_cmim for 2.5 us, removes the reset level in a switched-capacitor CDS stage and drives a 1 pF ADC sampling capacitor through a dynamic-discharge source follower. The front end is off between LED pulses and wakes in under 5 us. A SystemVerilog sequencer makes the frame.

```
  IBIAS ──► bias ──► VBPT, VCN, VATB, PBO
  EN CLAMP RST CDS SH SEL1-4 DYRST ──► phases ──► switch phases (true and complement)
            vcom ──► VCOM (flipped follower, 8 pF), VCLP1-4 (one clamp level a channel), GPARK, VCP

  ┌─ sbdi_core (drawn: layout/sbdi_core.py) ────────────────────────────────────────────────┐
  │ refhalf: 4 reference units at VCOM ══ CS, CG shared by the four channels                │
  │ frontend x4:                                                                            │
  │   IN ─► input PMOS + cascode, cascoded NMOS mirror load ─► GA ══ G (joined in the top)  │
  │   G ─► PMOS injection (450 kOhm degeneration, diode bypass, Cc 0.18 pF to IN)           │
  │     ─► cascode ─► INT (2 pF Cint, reset; antiblooming comparator and sink)              │
  └─────────────────────────────────────────────────────────────────────────────────────────┘
  INT ─► cds x4 (4 pF Ccds, sample switch) ─► H ─► outstage x4 (PMOS shifter, NMOS follower,
         dynamic discharge) ─► OUT1-4
```

One reference half at VCOM serves the four channels through the shared source (CS) and mirror gate (CG) lines, so each channel's output depends only on its own input (Wu and Hsieh, "New design techniques for a complementary metal-oxide semiconductor current readout integrated circuit for infrared detector arrays", section 2). The output stage follows section 3 of the same paper.

## Results

Every figure below is from the CI run of `signoff run signoff/ambientreadout.toml` on commit 486b909, in a clean clone (the table signoff writes to `build/signoff/ambientreadout/spec/table.md`), simulated on the schematic with the kit's wire loads; nothing is from an extracted layout or from the model yet. "Worst" is the worst corner of tt, slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C).

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Injection efficiency at 5 nA, after wake | at least 95 | 102.67 | % | tt | met on the schematic |
| Injection efficiency at 5 nA (stretch) | at least 98 | 102.67 | % | tt | met on the schematic (stretch) |
| CDS output nonlinearity at 50, 75, 100 and 120 nA | at most 1 | 0.037223 | % FS | slow_cold | met on the schematic |
| Crosstalk into a quiet neighbour from a 130 nA step | at most 0.5 | 0.17565 | % FS | slow_cold | met on the schematic |
| Detector bias offset, sigma over mismatch | at most 3 | 0.37268 | mV | tt, sigma of 30 samples | met on the schematic |
| Enable to input node within 1% of settled, 50 nA | at most 5 | 3.5831 | us | slow_cold | met on the schematic |
| Readout-added input noise current at 10 kHz (.noise estimate) | at most 40 | 24.173 | fA/rtHz | fast_hot | met on the schematic |
| Average power over a 100 us frame | at most 10 | 9.6871 | uW | tt | met on the schematic |
| Output settling to 0.1% into the 1 pF ADC load (2 MHz readout, stretch) | at most 250 | 237.07 | ns | fast_hot | met on the schematic (stretch) |
| Whole readout, one frame: worst channel error of the ADC samples, typical | at most 3 | 0.39703 | % FS | tt | met on the schematic |
| Whole readout, one frame: worst channel error of the ADC samples | at most 3 | 0.47502 | % FS | fast_hot | met on the schematic |
| Injection loop phase margin, worst of 5 nA and 130 nA | at least 45 | 46.922 | deg | fast_hot | met on the schematic |
| Real-number model against transistors, CDS output at 100 nA | at most 1 |  | % FS |  | not built yet (pending) |
| Sequencer self-checking bench failures | at most 0 |  | count |  | not built yet (pending) |
| Sequencer outputs unknown after reset | at most 0 |  | count |  | not built yet (pending) |
| Sequencer routed violations | at most 0 |  | count |  | not built yet (pending) |
| Sequencer worst setup slack, slow and fast | at least 0 |  | ns |  | not built yet (pending) |
| Sequencer worst hold slack, slow and fast | at least 0 |  | ns |  | not built yet (pending) |
| Chain gain from Cint to the ADC samples, with its sign (slope x Cint / Tint) | at least 0.7, at most 1.05 | 0.93878 | V/V | fast_hot | met on the schematic |
| ADC sample change at 130 nA against the specification's 0.16 V; +-20% holds the cap_cmim corner of +-10% and the chain gain | at least 128, at most 192 | 138.05 | mV | slow_cold | met on the schematic |
| Injection efficiency at 5 nA after wake, with mismatch: an offset that places the balance point above the clamp level must not stall the loop | at least 95 | 100.53 | % | tt sample 4 | met on the schematic |

The chain gain and full-scale rows are the project's own rows. In that run the efficiency row with mismatch took 10 samples at tt; it now takes 30 samples at each of the three corners. Efficiency reads above 100% because the systematic offset puts IN slightly below VCOM at tt and fast_hot, so the 5 MOhm shunt adds current, and because G is still settling upward when CDS falls. The efficiency bench prints these parts apart, and the `leakage` bench prints INT's drift with the injection device held off; the document "Efficiency, dark charge and leakage" quotes both at each corner. The datasheet is not written yet. Rows and parts still open are listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `bias`, `vcom`, `refhalf`, `frontend`, `sbdi_core`, `cds`, `outstage`, `phases`, and the top `ambientreadout` |
| `layout/sbdi_core.py` | the drawn core: a klayout.db script that places the kit's PCells and draws straight wires on fixed tracks |
| `rtl/sequencer.sv` | the frame sequencer (8 MHz clock, START, EN, CLAMP, RST, CDS, SH, SEL1-4, DYRST, ADC strobes) |
| `benches/` | plain ngspice decks, one a figure, and their shared includes in `benches/common/` |
| `scripts/` | measurement scripts run after decks (`measure.py`), the core's wiring capacitance (`core_caps.py`), the plot script and the layout picture script |
| `tests/` | pytest tests of the measurement scripts and the sequencer |
| `signoff/` | the signoff configurations (`ambientreadout.toml` for the rows, `core.toml` for the drawn core), the locked limits they include, and the pending list |
| `doc/` | design review table and design notes |

## Tools

The project needs `signoff`, the sign-off command installed on this machine kind, together with ngspice 45, Icarus Verilog 13, KLayout 0.30 (drawing and DRC), Magic and netgen (extraction and LVS) and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list. Python 3 with numpy, pytest and matplotlib runs the scripts and tests.

| Command | What it does |
|---|---|
| `make` | builds the sequencer and runs one whole-readout frame at tt, with plots in `build/plots/` |
| `make layout` | draws the core into `build/gds/sbdi_core.gds` with KLayout (`make layout-png` also renews `doc/sbdi_core.png`) |
| `make test` | what CI runs: the RTL build and the layout, `python3 -m pytest -q tests`, then `signoff run` on every configuration in `signoff/`; it fails unless each verdict is PASS or OPEN |
| `bash .ci/run` | CI: checks the tools, installs missing Python packages, runs `make test` with an empty HOME |

## Run times

On this 8-core machine the whole of `bash .ci/run` took 96 s in a clean clone of commit 486b909 (pytest 4 s, `signoff run` 89 s of simulation over three corners and 40 mismatch samples). A later clean-clone run of commit 4292d1f, which moved the loop-margin pick into `scripts/measure.py`, took 93 s and gave the same table. One whole-readout frame with the sequencer at tt (`make`, 17.2 us of simulated time) took 18 s of wall time. One efficiency run (five frames, `signoff sim signoff/ambientreadout.toml efficiency --corner tt` on commit 834f7b7) took 44 s of CPU time on average over the nominal run and 30 mismatch samples (1366 s for 31 runs, 704 s of wall time on 2 cores). The mismatch row at three corners is therefore about 93 runs and 68 CPU minutes, near 9 minutes of wall time on 8 cores.

`make frame` leaves `build/plots/frame.png`; `doc/frame_tt.png` is a copy of it from a run at commit ab4d86b (outputs, ADC samples, INT1, H1, EN and SH), generated by `scripts/plots.py`.

Records outside CI: `make records` runs the design review's overload, two-frame and supply-ramp cases (`doc/records.md`), and `make -j2 crossings` runs every block's shortest bench at the crossings of the specification's ranges, from the locked corners with `--at` (`doc/crossings.md`).
