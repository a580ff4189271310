# Efficiency, dark charge and leakage

The injection efficiency row compares the CDS output of a 5 nA frame after wake with an ideal readout of the same chain: eta = (V1 - VZ)/(V10 - V5), where V1 is the after-wake frame with the 5 MOhm shunt, VZ the same frame with RST held (zero charge), and V5 and V10 settled frames without the shunt. The row keeps that definition. The figure reads above 100%, so the `efficiency` bench also prints the parts that the real-number model needs, and the `leakage` bench measures the drift of INT with the loop broken.

## Figures printed

| Figure | Bench | What it is |
|---|---|---|
| `eta_pct` | efficiency | the row's figure, (V1 - VZ)/(V10 - V5) |
| `eta_int_pct` | efficiency | charge on INT1 over the CDS window, Cint times (V(INT1) at SH falling less V(INT1) at CDS falling), against Iph times Tint |
| `eta_node_pct` | efficiency | the same charge with INT's whole node capacitance in place of Cint |
| `cint_pf` | efficiency | Cint at the corner, from the current of a copy of the 2 pF cap_cmim ramped at 1 V/us over INT's range |
| `cnode_pf` | efficiency | capacitance that the settled 10 nA and 5 nA frames charge on INT over the window: their 5 nA difference times Tint, over the difference of their INT ramps |
| `tint_us` | efficiency | CDS falling to SH falling, at half swing of the switch gates |
| `dark_pct` | efficiency | a 0 nA frame after wake, with the shunt, against VZ, in % of V10 - V5 |
| `creep_fc` | efficiency | `dark_pct` as input charge, a fraction of 5 nA times Tint |
| `ioffset_pa` | efficiency | (IN1 - VCOM)/5 MOhm, averaged over the window of the 5 nA frame; negative means the shunt adds to the photocurrent |
| `leak_pa` | leakage | Cint times INT1's drift over the window, over Tint, with G1 pulled to AVDD through 1 MOhm and GA1 left open; positive adds to the photocurrent |
| `leak_late_pa` | leakage | the same over the second half of the window |

The leakage bench runs a settled frame (EN at 0.1 us, CLAMP falling at 0.3 us, RST falling at 20 us) so that G1 has been high for 19 us when CDS falls. With a frame after wake the same bench read 59.8 pA at tt, most of it the relaxation after G1 rises.

## Results

Every figure is from the extracted core (`sbdi_core` from its layout, capacitance only) with the schematics of the other blocks, from the nominal and mismatch runs of `signoff run signoff/ambientreadout.toml` on commit 2241725 (32/0.5 injection device, 250 kOhm rppd degeneration). The leakage figures are the model bench's `leak_pa` in the same run (INT drift with the injection device held off).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| eta_pct (%) | 104.77 | 104.38 | 108.50 |
| eta_int_pct (%) | 100.33 | 100.27 | 103.33 |
| eta_node_pct (%) | 104.81 | 104.45 | 108.78 |
| cint_pf (pF) | 2.004 | 2.204 | 1.805 |
| cnode_pf (pF) | 2.094 | 2.296 | 1.900 |
| ioffset_pa (pA) | -56.0 | -5.8 | -242.6 |
| dark_pct (% of the 5 nA signal) | 36.7 | 35.3 | 39.6 |
| creep_fc (fC) | 4.58 | 4.41 | 4.95 |
| eta2_pct (%) | 53.4 | 54.2 | 53.5 |
| g_dist_mv (mV) | -2.32 | -2.05 | -0.45 |
| leak_pa (pA, model bench) | 38.8 | 25.9 | 194.4 |

With 20 mismatch samples at each corner in the same run, eta_pct spans 103.22 to 108.30% at tt (sigma 1.38), 102.76 to 108.70% at slow_cold (sigma 1.49) and 106.92 to 111.69% at fast_hot (sigma 1.30); eta_int_pct spans 98.72 to 106.27% over all 60 samples; ioffset_pa spans -451 to +74 pA (sigma 79 to 82 at each corner). The dark frame's charge (creep_fc) spans 4.48 to 4.79 fC at tt (sigma 0.081), 4.30 to 4.73 fC at slow_cold (sigma 0.102) and 4.87 to 5.07 fC at fast_hot (sigma 0.055), and eta2 spans 52.5 to 56.7% over all 60 samples.

The table of the signed-off cells before G got its room at full scale (commit f445080, 8/0.5 injection device, 450 kOhm rhigh) read eta_pct 103.02 / 105.44 / 105.32%, ioffset -31.5 / +8.8 / -156.7 pA and creep_fc 3.91 / 4.24 / 3.88 fC; the leakage bench read 24.4 / 22.8 / 62.5 pA (commit 977569a).

## Reading the parts

This section reads the figures of commit f445080 (the older table above); the parts behave the same way in the run of commit 2241725, with the offset current and leakage at fast_hot larger.

The charge that INT gathers over the window, counted against the node's whole capacitance, equals the CDS figure within 0.3 points at all three corners. The chain from INT to H therefore adds nothing to the ratio, and the zero-charge frame is a fair zero. The integrator-level figure against Cint alone reads 4.3 to 4.9 points lower, because INT also carries its wiring, the junctions of the cascode, reset and antiblooming devices, and Ccds in series with X and H (about 90 fF in all). The model must take Cint and the efficiency from the same column: `eta_int_pct` goes with Cint (as the frame's chain gain does), `eta_node_pct` with `cnode_pf`.

What lifts the figure above 100% is the charge itself. The offset current accounts for 0.6 points at tt and 3.1 points at fast_hot, where IN sits 0.78 mV below VCOM. At slow_cold IN sits slightly above VCOM and the shunt takes 0.2 points away. The rest (2.4 points at tt, 5.6 at slow_cold and 2.5 at fast_hot) comes from the loop, whose G approaches its level from below after CLAMP releases and passes Cc times its remaining move into INT.

The dark frame is creep, not leakage. G is parked at its 5 nA level, so a dark channel keeps injecting while the loop raises G through Cc, and it delivers 3.9 to 4.2 fC over the window (31 to 34% of the 5 nA signal, about 1.3% of full scale). Leakage with the injection device held off is 23 to 62 pA, at most 1.3% of 5 nA, and it falls through the window at every corner. The model carries creep as a term of its own and never adds it where the loop has settled.
