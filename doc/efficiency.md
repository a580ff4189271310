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

Every figure is from the extracted core (`sbdi_core` from its layout, capacitance only) with the schematics of the other blocks. The efficiency figures are from the nominal runs of `signoff run signoff/ambientreadout.toml` on commit f445080; the leakage figures from `signoff sim signoff/ambientreadout.toml leakage --corner tt,slow_cold,fast_hot` on commit 977569a, which has the same circuits.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| eta_pct (%) | 103.02 | 105.44 | 105.32 |
| eta_int_pct (%) | 98.70 | 100.95 | 100.40 |
| eta_node_pct (%) | 103.06 | 105.42 | 105.59 |
| cint_pf (pF) | 2.004 | 2.204 | 1.805 |
| cnode_pf (pF) | 2.093 | 2.301 | 1.898 |
| ioffset_pa (pA) | -31.5 | +8.8 | -156.7 |
| dark_pct (% of the 5 nA signal) | 31.3 | 33.9 | 31.0 |
| creep_fc (fC) | 3.91 | 4.24 | 3.88 |
| g_dist_mv (mV) | -2.43 | -3.26 | -0.02 |
| leak_pa (pA) | 24.4 | 22.8 | 62.5 |
| leak_late_pa (pA) | 9.5 | 12.9 | 45.1 |

With 30 mismatch samples at each corner in the same run (commit f445080, before the row went to 20 samples), eta_pct spans 99.95 to 107.22% at tt (sigma 1.62), 101.18 to 110.92% at slow_cold (sigma 1.92) and 101.97 to 109.03% at fast_hot (sigma 1.58); eta_int_pct spans 95.73 to 106.08% over all 90 samples; ioffset_pa spans -388 to +172 pA (sigma 87 to 90 at each corner); dark_pct spans 29.4 to 36.8%.

## Reading the parts

The charge that INT gathers over the window, counted against the node's whole capacitance, equals the CDS figure within 0.3 points at all three corners. The chain from INT to H therefore adds nothing to the ratio, and the zero-charge frame is a fair zero. The integrator-level figure against Cint alone reads 4.3 to 4.9 points lower, because INT also carries its wiring, the junctions of the cascode, reset and antiblooming devices, and Ccds in series with X and H (about 90 fF in all). The model must take Cint and the efficiency from the same column: `eta_int_pct` goes with Cint (as the frame's chain gain does), `eta_node_pct` with `cnode_pf`.

What lifts the figure above 100% is the charge itself. The offset current accounts for 0.6 points at tt and 3.1 points at fast_hot, where IN sits 0.78 mV below VCOM. At slow_cold IN sits slightly above VCOM and the shunt takes 0.2 points away. The rest (2.4 points at tt, 5.6 at slow_cold and 2.5 at fast_hot) comes from the loop, whose G approaches its level from below after CLAMP releases and passes Cc times its remaining move into INT.

The dark frame is creep, not leakage. G is parked at its 5 nA level, so a dark channel keeps injecting while the loop raises G through Cc, and it delivers 3.9 to 4.2 fC over the window (31 to 34% of the 5 nA signal, about 1.3% of full scale). Leakage with the injection device held off is 23 to 62 pA, at most 1.3% of 5 nA, and it falls through the window at every corner. The model carries creep as a term of its own and never adds it where the loop has settled.
