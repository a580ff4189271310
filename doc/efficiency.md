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

Every figure is from the schematic, run with `signoff sim signoff/ambientreadout.toml BENCH --corner CORNER --samples 0`: efficiency on commit 615acd4 and leakage on commit a8b99d9.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| eta_pct (%) | 102.67 | 103.06 | 107.36 |
| eta_int_pct (%) | 98.32 | 98.61 | 102.61 |
| eta_node_pct (%) | 102.67 | 102.93 | 107.47 |
| cint_pf (pF) | 2.004 | 2.204 | 1.805 |
| cnode_pf (pF) | 2.093 | 2.300 | 1.890 |
| ioffset_pa (pA) | -31.5 | +8.9 | -157.7 |
| dark_pct (% of the 5 nA signal) | 24.2 | 26.8 | 27.8 |
| creep_fc (fC) | 3.02 | 3.35 | 3.48 |
| g_dist_mv (mV) | -0.70 | -1.73 | -0.66 |
| leak_pa (pA) | 25.8 | 23.3 | 79.2 |
| leak_late_pa (pA) | 10.9 | 13.5 | 62.0 |

With 30 mismatch samples at tt (`signoff sim signoff/ambientreadout.toml efficiency --corner tt` on commit 834f7b7, same definitions except `cnode_pf`), eta_pct spans 100.03 to 106.07% (sigma 1.41), eta_int_pct 95.93 to 101.62% (sigma 1.35), ioffset_pa -212.7 to +103.4 pA (sigma 74.6) and dark_pct 23.0 to 25.6%.

## Reading the parts

The charge that INT gathers over the window, counted against the node's whole capacitance, equals the CDS figure within 0.13 points at all three corners. The chain from INT to H therefore adds nothing to the ratio, and the zero-charge frame is a fair zero. The integrator-level figure against Cint alone reads 4.3 to 4.8 points lower, because INT also carries its wire loads (20 and 15 fF), the junctions of the cascode, reset and antiblooming devices, and Ccds in series with X and H (about 47 fF). The model must take Cint and the efficiency from the same column: `eta_int_pct` goes with Cint (as the frame's chain gain does), `eta_node_pct` with `cnode_pf`.

What lifts the figure above 100% is the charge itself. The offset current accounts for 0.6 points at tt and 3.2 points at fast_hot, where IN sits 0.79 mV below VCOM. At slow_cold IN sits slightly above VCOM and the shunt takes 0.2 points away. The rest (2.0 points at tt, 3.2 at slow_cold and 4.2 at fast_hot) comes from the loop, whose G approaches its level from below after CLAMP releases and passes Cc times its remaining move into INT.

The dark frame is creep, not leakage. G is parked at its 5 nA level, so a dark channel keeps injecting while the loop raises G through Cc, and it delivers 3.0 to 3.5 fC over the window (24 to 28% of the 5 nA signal, about 1% of full scale). Leakage with the injection device held off is 23 to 79 pA, at most 1.6% of 5 nA, and it falls through the window at every corner. The model carries creep as a term of its own and never adds it where the loop has settled.
