# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic runs named in each entry (`signoff sim` at the corner given, or a scratch ngspice run with the kit's models where it says so).

## Front end

**Single-stage gain of 40.** The first mirror load (40/4 lv NMOS at 6 uA) showed a gds of 3.5 uS, an Early voltage near 2 V, and the channel amplifier reached A of about 40 instead of 500 (DC sweep at tt). The lv NMOS keeps a low output resistance even at L = 4 or 10 um in this kit. The loads are now cascoded in a wide-swing mirror (cascode gate VCN, load drains near 0.1 V), which also makes the reference diode and the channel loads see the same drain voltage. The offset change from 5 to 130 nA fell to 0.32 mV, an effective gain near 460.

**Wide single fingers.** A 40/2 PMOS with one finger needed 0.446 V at 1 uA, more than a 20/2 device (0.366 V), in a DC sweep at tt. Every device now keeps its fingers at or under 10 um.

**Reset switch leakage.** The plan asked for a long reset NMOS. In this kit the lv NMOS leaks more at longer L (halo implants): at fast_hot, 70 C, Vgs = 0 and Vds = 0.1 V, a 0.15 um wide device leaks 0.12 nA at L = 0.13 um, 2.1 nA at 0.5 um and 2.6 nA at 1 um (scratch operating point). The reset switch is now 0.15/0.13, which also cut its charge injection onto INT.

**Tails slow to wake.** With a 1 uA tail-bias diode the tail gates (8 x 96 um2 at first) took about 1 us to fall after EN, so the amplifier was not up when CLAMP fell. The tails are now 24/1 and the diode runs 4 uA while EN is high.

**VCOM moved 0.2 V at wake.** The VCOM replica diode ran 0.3 uA in standby against 2.8 uA active, so VCOM sat 0.2 V higher in standby; at EN every input PMOS stayed off for about 1 us while VCOM came down. A standby stack with ten times the resistor and a tenth of the diode width now holds VCOM at its active level (0.69 V against 0.71 V at tt).

**VCOM too low at slow_cold.** With an rhigh headroom resistor (plus 25% at wcs) VCOM fell to 0.47 V at slow_cold, and G had too little room above the mirror cascode to turn the injection device on hard after CLAMP released. The active headroom resistor is now rppd (plus 10% at wcs), and the injection device is 8/0.5 for a smaller Vsg.

**Mirror gap through the input devices.** With the loads cascoded the offset at 5 nA was still -0.77 mV at tt and -2.0 mV at fast_hot. G sits 0.28 V (tt) to 0.66 V (fast_hot) above CG, and the input PMOS (gds near 0.5 uS) then carries more current in the reference than in the channel. The input devices now have PMOS cascodes too (gate VCP, 0.14 V below VCOM), so every input drain sits 0.13 V below CS. The offset fell to -0.2, +0.1 and -0.6 mV (tt, slow_cold, fast_hot; a scratch operating-point deck with one channel at 5 nA); the committed `oppoint` bench, with all four channels at 5 nA, reads -0.16, +0.05 and -0.79 mV.

**Reference cascode in triode at fast_hot.** CG (the load Vgs at 6 uA) fell to 0.22 V at fast_hot while the cascode held the load drains at 0.17 V, so the reference cascode had 0.05 V across it. The loads are now 10/4 (CG 0.28 V at fast_hot). A replica bias for VCN (a third of a cascode on 55 to 70 kOhm) gave the same drain level at every corner but larger offsets, because the load then sat nearer triode; the diode bias stayed.

**A shared CDS clamp level couples the channels.** Between RST falling and CDS falling the clamp carries two thirds of each photocurrent through Ccds. With one VCL of about 65 kOhm for all four channels, VCL moved by several mV, every channel's baseline with it (about 2.3% FS of crosstalk in the settling bench, which the crosstalk bench cannot see because its step comes after CDS falls), and the efficiency read 186%. Each cds now has its own VCL diode at 1 uA while EN is high; what its clamp passes is the channel's own and linear in its current.

**Release transient at 5 nA.** When CLAMP falls IN is a few mV above its balance point, the amplifier slews G far down, the injection device discharges IN past balance, and from there only the photocurrent can charge IN back (0.45 mV/us at 5 nA). With Cc of 0.1 pF and 300 kOhm the efficiency read 80% at fast_hot (G 27 mV from its level when CDS fell). G then settles through Cc with a time constant of Cc over gm at 5 nA, and every mV of G still to move when CDS falls passes Cc times that through the integrator. The compromise is Cc of 0.14 pF with 450 kOhm of degeneration, and the clamp level only 2 mV (plus 10 kOhm times the photocurrent) above VCOM. `efficiency` reads 102.7 to 107.4% and `wake` 2.4 to 3.6 us.

**Degeneration bypassed by its own well.** With the injection device's n-well on its source, the well capacitance to substrate shunted the degeneration resistor near the loop crossing, and 600 kOhm gave only 42 deg at fast_hot. The well is now on IN, which costs about 10 mV of Vth at full scale; the margin rose to 50 deg at 600 kOhm and is 47 deg at 450 kOhm.

**Mirror crushed at slow_cold and full scale.** At 130 nA and slow_cold G falls to about 0.12 V (VCOM 0.52 V at that time), below what the cascoded mirror needs, and the loop gain there fell to 20 dB (`loop` bench at 130 nA). With the degeneration at 600 kOhm the nonlinearity at slow_cold rose to 0.68% FS; at 450 kOhm it is 0.04% FS.

**Mirror copies off by 50%.** The tail-bias mirror (8/4, one finger) copied the 2 um wide IBIAS diode with 6.2 uA instead of 4 uA, so each tail ran 8.5 uA and the frame drew 10.4 uW (`power` at tt). Every copy of IBIAS or PBO now uses 2 um fingers, or the diode's width at a longer L; the frame draws 9.6 uW.

**VCOM kicked at wake.** VCOM overshoots to about 1 V for 0.1 us when EN rises: CS leaves its park level at VCOM and rises by one Vsg, and the reference input devices couple that into VCOM. The VCOM sink then needs about 0.5 us to pull it back. A weak keeper now holds the active stack's VT at its level in standby. The kick is still there and is inside the 1.5 us before CLAMP falls; a larger VCOM decoupling capacitor would shrink it.

**Loop margin at 130 nA.** With Cc of 0.14 pF the `loop` bench gave 46.9 deg at fast_hot and 46.3 deg at ff, 1.08 V, 70 C, and layout can add 10 fF on G (about 0.9 deg). Three remedies were run at ff, 1.08 V, 70 C on the schematic. A nulling resistor of 100 to 300 kOhm in series with Cc gained only 0.5 to 1.5 deg, because it forms a pole with the 60 fF or so on G near the crossing. More degeneration (600 kOhm) gave 49.7 deg, but the nonlinearity at slow_cold rose from 0.04% to 0.68% FS (690 kOhm gave 1.18%), because G runs into the cascoded mirror at full scale. Smaller input and load cascodes gave 51.8 deg, but the DC gain fell by 16 dB and the offset at fast_hot grew to -1.9 mV. A larger Cc lowers the zero gm/Cc against the crossing: 0.18 pF gave 51.9 deg and 0.22 pF 56.6 deg. Cc is now 0.18 pF, because G's remaining move when CDS falls grows with Cc (-2.0 to -3.2 mV at 0.18 pF, -3.3 to -4.4 mV at 0.22 pF, against -0.7 to -1.7 mV at 0.14 pF), and that move puts Cc times itself into INT at 5 nA. The margin also depends on VCOM's impedance near 1.8 MHz: the flipped follower below with 1 pF of decoupling gave 49.3 deg at ff, 1.08 V, 70 C, and 2 pF gives 52.2 deg.

**Overload at ten times full scale.** With one channel at 1.3 uA (the `overload` record) the loop ran out of range. At slow_cold the degeneration alone needed about 0.59 V at 1.3 uA, G reached AVSS near 0.35 uA, and IN1 climbed to 459 mV above VCOM. At fast_hot the old antiblooming PMOS (1.25 nA at its onset) let INT reach 0.62 V, the injection device lost its drop and IN1 ended 57 mV high. A diode-connected PMOS (8/0.5) now bypasses the degeneration. It carries a few nA at the 59 mV of full scale and most of the current above about 0.3 V. The antiblooming device is now a comparator of about 30 nA (PMOS pair on INT and VATB, NMOS mirror, tail from VBPT so it is off with EN) driving a narrow NMOS sink on INT. VATB is a PBO copy of 1.3 uA in 190 kOhm of rppd: 0.25 V at tt, 0.28 V at slow_cold, 0.22 V at fast_hot and 0.21 V at ff, 1.08 V, 70 C. The old tap of AVDD (0.225 AVDD) would sit at 0.184 V at ff, 1.08 V, where INT reaches 0.19 V at full scale. The `overload` bench (schematic) now gives IN1 within 0.45 mV of VCOM at fast_hot, 44 mV off at tt and 290 to 344 mV off at slow_cold, where even the bypassed stack cannot carry 1.3 uA with G at AVSS. The next frame at 50 nA reads within 0.001% FS of a lone one at every corner. The neighbours move by 0.31% FS at slow_cold and 0.001% at tt, but by 1.2 to 1.4% FS at fast_hot, so the row is missed there. At fast_hot VCOM no longer moves inside the window; a neighbour's G is still 26 mV from its level when RST falls and creeps back through Cc during the window, so that neighbour integrates less. The disturbance starts when CLAMP falls: in standby the 1.3 uA returns to VCOM through the clamp and VCLP, and at release it moves to the injection path at once.

**Overload: one shared clamp level.** Three attempts, each in the `overload` bench at fast_hot on the schematic (neighbour change, limit 0.5% FS). (1) More VCOM source current (the follower's source 3.3 to 5.3 uA) and the 0.5 uA standby sink switched off while EN is high: 1.42 to 1.00%. VCOM still fell 0.18 V at CLAMP falling, with the follower's shunt fully off for 0.2 us. (2) Four times the VCOM decoupling (8 pF) on top: 0.85%. (3) The clamp level replaced by an ideal source 2 mV above VCOM, as a diagnosis only: 0.009%. The cause was the shared clamp level, not VCOM's output resistance: the 1.3 uA in channel 1's clamps flowed through the one 10 kOhm clamp-level resistor, so every neighbour's IN sat 12 mV instead of 2 mV above VCOM when CLAMP fell. Each loop then drove its G 0.55 V down, the four injection devices emptied the detector nodes and pulled VCOM 0.2 V down through the detector capacitance, and at 5 nA a neighbour's G was still 24 mV above its level when RST fell. Fix: one clamp level a channel, each a 50 nA PBO copy (0.5/10 um, a quarter of the old 2/10 um source at its length) into 40 kOhm of rppd to VCOM, so a channel's photocurrent moves only its own level. The total current is the same 0.2 uA. The levels sit 2.1, 3.6 and 1.6 mV above VCOM with CLAMP high (tt, slow_cold, fast_hot), against about 2 mV before. The follower's source went back to 3.3 uA; the standby sink stays off while EN is high. The `overload` bench (schematic) now reads 0.009% (tt), 0.023% (slow_cold), 0.079% (fast_hot) and 0.090% at ff, 1.08 V, 70 C (`--at vdd=1.08` from fast_hot). The core's VCLP pin became VCLP1 to VCLP4, each on its channel's column track. On the extracted core the row read 0.35% at fast_hot: the overloaded channel itself now starts 44 mV above VCOM (its own level rises by 40 kOhm times 1.3 uA), and as its loop empties IN1, VCOM follows through the 10 pF detector capacitance by 10/(10 + Cdec) and fell 0.2 V. With 5.3 uA of follower source the row read 0.19% (extracted, fast_hot), with 4 pF of decoupling 0.21%, and with 8 pF 0.12%. VCOM now has 8 pF of decoupling (73 by 73 um of cap_cmim, outside the core) and the follower keeps its 3.3 uA, which the power limit needs. Extracted, `overload` reads 0.003% (tt), 0.03% (slow_cold), 0.12% (fast_hot) and 0.19% at ff, 1.08 V, 70 C; the loop margin rose from 51.2 to 54.1 deg at fast_hot.

**VCOM output resistance.** The old follower's output resistance was 43 kOhm at tt (`vcom_rout` record: 1.3 uA step and AC), not the 11 kOhm assumed, because the 39 kOhm replica resistor carried the detector current. VCOM now comes from a flipped follower while EN is high. An unloaded replica of the old stack (now at 1.25 uA) gives VR, a twin of the follower input one Vsg below gives VQ, and the follower input XMf1 runs at a fixed 0.5 uA with its gate on VQ, so VCOM equals VR. A PMOS source of 3.3 uA feeds VCOM and the NMOS shunt XMf2 takes what the loads leave. Without compensation VCOM rang by 3.5 mV peak to peak at fast_hot and the `wake` bench failed at tt and slow_cold (IN1 and G1 still moving at 14 us). A 1.5 pF Miller capacitor across the shunt stops it. `vcom_rout` reads 0.64, 0.75 and 0.79 kOhm at 10 kHz (tt, slow_cold, fast_hot), 1.0 to 1.9 kOhm for a 1.3 uA step, and 2.4 to 3.3 kOhm at 100 kHz; the level is 0.738, 0.551 and 0.948 V, within 3 mV of the old one in the same run. In standby VCOM stays on the weak follower.

**Power.** The follower, the replica and the new VATB added about 0.3 uW, and `power` read 9.99 uW at tt. The standby follower now runs 0.25 uA through twice the resistor (the standby sink is 0.5 uA, of which VCLP returns 0.27 uA), so the standby current fell from 1.73 to 1.55 uA and `power` reads 9.78 uW at tt. Standby VCOM sits 0.04 to 0.13 V below its active level, as before.

**Efficiency above 100%.** The after-wake frame reads 2.7 to 7.4% more than the settled slope: the systematic offset (IN up to 0.6 mV below VCOM at fast_hot) lets the 5 MOhm shunt add current, and G approaches its level from below after the release transient, passing Cc times its remaining move into INT. Both act as a small charge offset at 5 nA.
The efficiency bench now prints these parts apart (integrator-level efficiency, dark frame, creep charge and offset current), and the document "Efficiency, dark charge and leakage" quotes them at each corner.

## CDS and output stage

**Level shifter gate charge.** The shifter output B floated between reads, so the gate charge against B differed between sample and read and moved H by about 12% of the B step; gain ranged 0.92 to 1.09 by corner and slot. A 25 nA trickle from PBO now keeps B one Vsg above H, and the gain agrees within 0.3% over corners and slots (`settling` bench).

**Sample switch dummy.** The gate leakage of a half-size NMOS dummy on H drifted H by up to 0.35 mV/us at fast_hot. The sample switch is now a minimum NMOS with a double-width PMOS and no dummy: 0.5 mV of injection and under 0.01 mV/us of drift.

**Leaky SEL switch.** At L = 0.13 um the SEL switch leaked nA into B at 70 C and turned the follower on between reads. It is now 0.5 um long.

**Isolated follower well.** The kit's isolbox model drives the operating point to a false solution at tt (OUT at -0.8 V, 7 mA from AVDD). The follower's bulk is on OUT and the well junction is carried as a 35 fF wire load to AVDD; the layout must draw the isolbox.

**Floating nodes in standby.** The whole-top standby operating point failed at slow_cold: VCL, X and H floated to -0.3 V and OUT floated between reads. VCL is now pulled to AVSS while EN is low, and a 15 nA keeper holds OUT; the frame bench also starts unpowered and ramps the supplies over 1 us.

**Read settling at fast_hot.** With the 1 uA sink under the follower the read into 1 pF settled to 0.1% in 257 ns at fast_hot (`settling`), past the 250 ns stretch target, because the follower's exponential tail is C over gm at the sink current. The sink is now 2 uA while SEL is high: 238 ns at fast_hot, 220 ns at tt and 205 ns at slow_cold, for about 0.04 uW more over the frame.

**First slots read while PBO recovers.** In the `frame` run the ADC input of slot 1 still rose 0.75 mV in the last 150 ns before its strobe opened, and channel 1 read 1.20% FS below the line through channels 2 to 4 (tt, extracted core, cells of commit 1197661, a scratch copy of the frame deck with PBO, H1 to H4, each B, OUT and the ADC inputs saved). When EN falls, the drains of the EN-switched PBO copies (VCN, VATB, the VCOM follower's source and the four VCL sources) rise to AVDD, and PBO jumps by 20 mV. Its 0.66 uA diode then recovers it with a time constant near 0.5 us, against about 410 um2 of PMOS gate, of which the park buffer's tail (off since CLAMP fell) is 192 um2. When slot 1's strobe opened, PBO still sat 5 mV high, so the level shifter's source, a PBO copy, ran a few percent low and B and OUT read low. The second path, H moving through the level shifter's gate, is not the cause. H dips by 57 mV at every DYRST and stands 18.25, 17.83, 17.72 and 17.69 mV above its held value at the strobe of slots 1 to 4, so it follows B back to the same place in every slot, and the small excess in slot 1 comes from B. A scratch copy of the cells that fed the four output stages from an own always-on PMOS diode put channel 1 within 0.069% FS of the line, and every slot then ended with the same 0.07 mV of drift. The `settling` bench on the whole chain reads this as `read_error` 1.74 / 1.49 / 2.12% FS and `slot_match` 1.81 / 1.58 / 2.12% FS (tt, slow_cold, fast_hot; extracted core, cells of commit 1197661). The next entry gives the read bias that EN does not disturb.

**Read path on its own bias.** The level shifter's current now comes from a local mirror in each output stage: a 2/8 copy of IBIAS (from NBO, as the follower's sink) into a 2/4 PMOS diode on node P, switched on by DYRST or SEL, so P has settled before SEL rises. The shifter's 2/4 source sits on P with no switch of its own, and four 0.15/10 devices in series keep 13 nA flowing between reads, so B stays one Vsg above H (the job of the old 25 nA trickle). PBO no longer reaches the read path. Three quarters of the PBO diode and its current are switched off with EN, since in standby PBO feeds only the clamp levels, and the OUT keeper is four 0.15/10 in series (12 nA instead of 49 nA). The hold capacitor is 70 fF (next entry). On the extracted core with `signoff sim --samples 0` (cells of commit f51b9fb with the change): `read_error` 0.0149 / 0.0035 / 0.0518% FS (tt, slow_cold, fast_hot; 1.742 / 1.493 / 2.120 before), `slot_match` 0.0027 / 0.0056 / 0.0025% FS (1.810 / 1.580 / 2.120), the 2 MHz settling 152 / 168 / 191 ns, the frame's error 0.044 / 0.047 / 0.032% FS (0.459 / 0.421 / 0.550), and power 9.110 uW at tt (9.794) with a standby current of 0.927 uA (1.562). The larger hold capacitor costs gain: full scale at the ADC fell to 146.4 / 133.6 / 162.1 mV (152.2 / 138.4 / 169.2) against the `full_scale` row's 128 mV. The injection current's wake at tt rose from 4.33 to 4.49 us, probably because the EN-switched part of the PBO diode joins PBO when EN rises; this was not separated in a run. An independent reading before the change was built (review rows Y1 to Y4) found no row missed. It found that the bench closed the ADC switch later than the sequencer does and drove the phase nodes without the `phases` cell, and that `slot_match` runs without mismatch. The reading computed from the kit's mismatch figures a spread between two channels' read paths of about 0.93 mV (0.7% FS), which an ambient-subtracted reading removes but which the row does not see.

**Held read drifts through the level shifter's gate.** While a channel is read, B sits one read Vsg above H, and the level shifter's gate then leaks about 1.9 pA more into H than between reads (fast_hot, operating point of the output stage with H held by a source). On the 48 fF of H that is 0.041 mV/us, so a read held for 4 us gains 0.16 mV (0.10% FS) from leakage alone. With 100 fF of hold capacitance the drift fell to 0.020 mV/us, while a level shifter of half the width left it at 0.040 mV/us, because the larger Vsg makes up for the smaller gate (scratch copies of the cells, one held 1 MHz read at fast_hot, extracted core). Each fF on H also costs gain, because it loads INT through Ccds and divides X: 60 fF more took 4.2% off full scale.

## Drawn core

**Bent degeneration resistor.** The kit's rhigh PCell bent seven times (eight 18.75 um stripes) came out of Magic as one rhigh of 158.26 um, 5.5% longer than the schematic's 150 um, and LVS refused it (`signoff extract signoff/core.toml sbdi_core`). The degeneration is now the PCell's eight straight 18.75 um segments in series, which LVS merges into 150 um. The extracted netlist simulates eight resistors, whose seven extra pairs of contact heads add about 0.5% in the kit's model.

**Taps and small pads.** The first drawing failed the kit's DRC deck in four ways (`signoff run signoff/core.toml --only drc`). Every ntap1 draws nBuLay, and one tap under each input unit put them 1.2 um apart (NBL.b asks 1.5 um), so each array row now has one tap strip. A lone via's M2 and M3 pads are under the 0.144 um2 minimum area, so every via stack gets 0.4 um pads. The dogbone stripes of the 0.15 and 0.3 um wide devices left a drain pad under the M1 minimum area and 0.17 um from the gate strap, so drain pads are at least 0.45 um tall and the gate bar sits above them. The rhigh segments at 0.9 um pitch left 0.04 um gaps in pSD and EXTBlock; at 0.85 um the layers merge.

**Wiring on IN.** In the first drawing every band line ran the whole array at 0.7 um pitch, which put 106 fF of wiring on IN1 (48 fF of it to the CS shields and 32 fF to ND1), against 20 fF in the schematic. On that drawing `crosstalk` read 0.223% FS at slow_cold (extracted core, Cc 0.14 pF). Band lines now end at their last via and the input band has a 1.2 um pitch, which gave 60 to 72 fF on IN; with the comparator and bypass added to the column the four IN carry 65 to 77 fF.

**Loop margin on the first drawing.** With Cc at 0.14 pF the extracted core gave 45.7 deg at fast_hot and 45.3 deg at ff, 1.08 V, 70 C (`loop`, 130 nA), against 48.2 deg on the schematic without wire loads at fast_hot. G carried 8.3 fF of wiring, but GA, which the top joins to G, carried another 13 to 15 fF, mostly the input cascode's drain stripes beside its source stripes and the gate strap. One drain via for each finger (instead of M2 along the whole finger) took GA from 14.9 to 12.8 fF. With Cc at 0.18 pF (commit 8af8495) the extracted core gives 52.2 deg at fast_hot and 51.6 deg at ff, 1.08 V, 70 C.

**Wiring on the joined G and GA.** With the compensation returned to VCOM the drawing put 26.21 fF of wiring on each joined node Gk with GAk (26.35 fF in channel 4, beside the reference column), against the schematic's 10 fF (`signoff run signoff/core.toml`, figure `wiring.g_excess_ff`). Most of GA's 10.1 fF came from inside the two cascodes' PCells: the source and drain stripes lie beside each other along all 80 um of Mcp's fingers (4.4 fF to ND) and the drain straps crossed the gate strap (2.0 fF to VCP). On G, the top plates of Cza and Cz carry about 7 fF of fringe to the substrate and to their own bottom plates, which no wiring change removes. The G track (39 um), its six via stacks and the TopMetal1 straps carried about 5 fF more.

The loop devices (Mcp, Mlc, Minj, Mza) now keep their source stripes only over the lowest 1 um and their drain stripes only over the highest 1 um of the finger, and their gate bars are contacted at the first finger only. Mlc is drawn upside down, so its drain bus faces Mcp's and GA needs no track (its pin is on that Metal2 join). Mza is drawn upside down too, so its gate faces Minj's. Cz sits on Cza with the two top plates bridged in TopMetal1, and Cm's bottom plate rises to Cza's top plate beside Cm, so G's track (19 um) ends at Cm. The joined node now carries 15.37 fF in channels 1 to 3 and 15.53 fF in channel 4 (excess 5.53 fF). IN to G is 0.74 fF (from 1.08 fF), RSTA to IN stays 0 fF, and no node of another channel couples more than 0.37 fF into an IN or a G. The park switch stays under Minj: placed between Mza and Cm it saved 0.14 fF on G but lengthened GPARK's track beside IN, which took IN to GPARK from 4.4 to 6.1 fF. D to ZA rose from 5.2 to 6.2 fF, because the drain buses of Minj and Mza now face each other.

**Noise breakdown on the extracted core.** `noise` at tt fails once the core is extracted: its list of the three largest sources names devices as in the schematic (n.xcore.xch1.xmin...), and Magic's netlist numbers its devices, so ngspice stops on every `onoise_` vector of that list. Not fixed yet. The same holds for `supply_ramp` in the records, which `make records` therefore runs on the schematic.

## Benches

**A measure named after a node.** A `meas` result called `int1` replaced the node vector of the same name, and the saved INT waveform read as a constant. Measure names never repeat a node name now.

**Operating point of mismatch samples.** Up to 5 of 30 offset samples at slow_cold failed the settled operating point with CLAMP low, at reltol 1e-6 and at 1e-5. The offset bench now wakes the loop from standby and reads IN1 - VCOM at rest, 11 us after EN.

**Efficiency against halved tolerances.** The efficiency bench was run once more with reltol 5e-6 (from 1e-5) and a maximum step of 10 ns (from 20 ns), before the settled frames moved to a long transient. At tt both runs printed 102.654%; at slow_cold eta went from 103.038% to 103.188%; at fast_hot the two runs printed 107.343% and 107.358% (which was which was not recorded). The largest move, 0.15 points, is far inside the 7.6 points of margin (scratch copy of this tree, `signoff sim ... efficiency`).

**Settled efficiency frames.** In four of the ten mismatch samples at tt the operating point of the settled frames (EN high, CLAMP low) converged only through ngspice's transient fallback, which signoff noted. The settled frames now wake from standby at 0.1 us, release CLAMP at 0.3 us and rest 14.7 us before RST falls; the wake bench takes its settled values from the end of a 15 us transient the same way.

**Reset switch noise in the noise bench.** With RST closed, as the bench table first had it, the reset switch's own channel noise (4kT/Ron, hundreds of fA/rtHz) flows into INT and would be counted, although the switch is open during integration. The noise bench holds INT at 0.08 V with a bench source, RST open, and reads the current into that source.

**Co-simulation start levels.** d_cosim starts every output at zero and Icarus sees no reset at time zero, so CLAMP, RST, CDS and SH were low at the operating point. Reset is now asserted at 20 ns, and OR gates with a hold signal keep those four high until then.

**Clock jitter.** A pulse clock through an adc_bridge moved the sequencer's edges by up to 0.43 ns with a 5 ns maximum step; a `d_osc` clock keeps them within 2 ps.

**Time reversal.** When an analog step across a clock edge was rejected after the sequencer had already run to the edge, Icarus stopped with a time reversal error. A sawtooth source now puts an analog breakpoint on every rising clock edge.

**Bit order.** d_cosim maps vector ports most significant bit first, so `sel` and `adc` are listed in reverse in the include.

**Text read as a figure.** An `echo "name = text"` line is read as a figure with no value, so decks echo only numbers after an equals sign.

**Current of an unsaved device.** A `meas` on an `@device[current]` vector that was not saved printed 0 instead of failing; the power bench meters IBIAS through a 0 V source.

**Bench ADC switch.** A 2/4 um transmission gate reached 22 kOhm at 0.55 V at slow_cold and added a 20 ns pole; the settling bench uses 6/12 um (under 7 kOhm), which the real ADC switch must also meet.

**Noise sources by fixed device path.** The noise bench looked up a fixed list of device paths in the noise plot. A path missing from the netlist, as every path will be in the flat extracted core, is an ngspice error and voids `in_fa`. The deck now writes every source of the noise plot to a file, and `measure.py noise` lists the three largest devices from whatever it holds. A listing that cannot be made is reported in the post log and leaves `in_fa` standing. Note that OSDI resistors name some noise parts with spaces ("..._end 1 resistance thermal noise") and PSP lists two flicker parts under one name, which the reader allows for (`noise` at tt, schematic).

**Device current after reset.** In the efficiency bench a `meas avg` of `@i1[current]` read 5 nA in the first transient but 0 in the settled frames that follow `alterparam` and `reset`, and signoff refused the run (`efficiency` at tt, schematic). The bench takes the 5 nA step of the settled frames from the spec frame's measured current instead.

**Leakage bench with the loop broken.** With G1 pulled to AVDD in a frame after wake, INT1 drifted by 75 uV over the window, a current of 60 pA at tt. The drift falls through the window, so it is not a steady leak. The likely causes are the drain node between the injection device and its cascode, which keeps emptying into INT through the cascode after G1 rises, and INT itself, which the reset switch leaves 24 uV below AVSS; neither was separated in a run. The leakage bench now runs a settled frame, so G1 has been high for 19 us when CDS falls, and prints the second half of the window apart: 25.8 pA over the window and 10.9 pA over its second half (`leakage` at tt, schematic).

**Efficiency against halved tolerances, extracted core.** The efficiency bench was run on the extracted core at tt with reltol 5e-6 (from 1e-5) and a maximum step of 10 ns (from 20 ns), from a scratch copy of the deck on commit 977569a (`signoff sim` of that copy). eta_pct read 103.021% in both runs, eta_int_pct 98.6958 and 98.6977%, dark_pct 31.320 and 31.336%. The largest move is 0.02 points, far inside the 8 points of margin.

**Operating point at slow_cold.** Since the clamp levels were split and the standby sink switched with EN, the standby operating point of the efficiency and linearity decks at slow_cold converges only through ngspice's transient fallback (signoff notes it), on the schematic and on the extracted core; at commit 34845b0 it converged directly. The decks start in standby and wake at 1 us, so the state the fallback leaves is then driven by the loop. The cause was not found: with the standby sink always on the fallback stayed, and with one shared clamp level it stayed too. In the same change the nonlinearity at slow_cold rose from 0.015% to 0.11% FS (schematic): each channel's clamp level now rises by 40 kOhm times its own photocurrent (4.8 mV at 120 nA), so each channel starts its loop a little further off balance in proportion to its current, and at slow_cold the loop is slowest to remove it. With 10 kOhm a channel (and four times the current, as a diagnosis only) it read 0.069%. The limit is 1%.

**Mismatch samples and CI time.** The efficiency row with mismatch ran 30 samples at each of the three corners on the extracted core in one `signoff run signoff/ambientreadout.toml` (commit f445080): its worst sample read 99.95% (tt), the greatest 110.92%, and the configuration took 29.6 minutes of wall time (229 CPU minutes) on 8 cores, of which the 90 samples took about 180 CPU minutes at about 2 minutes each. CI must finish within 30 minutes, so the row now takes 20 samples at each corner.

**Planted fault that never settled.** The first planted circuit fault drew the VCOM follower's Miller capacitor 3.2 um square (about 15 fF). VCOM then rang through the whole wake window, the wake bench's post found no settling point and stopped with an error, and signoff does not count an error as a catch (clean-clone CI run of commit b86975a). The planted slip is now 7 um square (about 75 fF): the wake row reads a measured 6.9 us at tt, a miss of its 5 us limit (CI run of commit 7bf2cf3).

**Supply-ramp record after the split pins.** Once GAk and Gk became separate core pins joined in the top, G1 is a net of the top, not of the core, and the `supply_ramp` record stopped with "no such vector as v(xdut.xcore.g1)" (`make records` on commit 977569a). The deck now reads v(xdut.g1); its other figures were unaffected.

**Injection current with the CDS clamp held.** A first version of the wake bench's current frame released RST when CLAMP fell and kept CDS high, so INT carried Ccds to X, clamped to VCL, over the whole stretch. VCL wakes with EN and was still 8 mV below its settled level 1.5 us later, and its rise reached INT through Ccds: at 2.1 us after EN the slope of INT read 46% above the settled frame's, where a frame with X released read 0.6% below it, and the settling time read 4.08 us instead of 3.86 us (scratch copies of the wake deck at tt, extracted core). CDS now falls 125 ns after RST, as in the frame, so X floats and INT carries its window load. The settled frame's slope then varies by 0.09% over the stretch.

**Planted fault against the current figure.** Once the wake post also judged the injection current, the planted VCOM fault stopped it with "the signal is still outside the band at the end of the window", which voided t_us as well, so the fault read as a run with no value instead of a miss (`signoff sim` of the wake bench at tt on a patched copy of this tree). The post now reports a current that it cannot judge on its error output and leaves t_current_us out, so only the `wake_current` row fails unmeasured. With the fault, t_us reads 6.91 us.

**Vectors of a loop over transients.** The supply deck's loop vectors, made after the steady frame's transient, belonged to that transient's plot and were gone after the next `tran`, so the first step frame's measures failed (`supply` at tt). The loop now keeps its vectors in the const plot.

**Dark charge scaled by the wrong current.** The efficiency bench turned the dark frame's output into charge with the spec frame's own photocurrent, where the reference is the settled frames' 5 nA step. At the default 5 nA the two agree; in the datasheet's sweep (`--at iph1=2n` to `50n`) creep_fc and cnode_pf came out scaled by iph1 / 5 nA. Both now use the 5 nA step (`efficiency` at tt, nominal figures unchanged).

**Sampled efficiency runs.** The 60 mismatch samples of the efficiency row took about 90% of CI's CPU time, six transients each, although the sampled row reads only eta_pct, which needs four of them (the spec frame, the zero-charge frame and the two settled frames). The sampled row now reads its own bench, `efficiency_mismatch`, which includes the same netlist and frames (`benches/common/efficiency.inc`) but leaves out the dark and 2 nA frames, runs at reltol 1e-4 and takes a 20 ns maximum step in the settled frames. At tt the full deck at reltol 1e-4 read 104.782% against 104.766% at 1e-5, with every frame's output within 1 uV, and the sampled bench read 104.77% with either maximum step (extracted core, commit a151115, `signoff sim` at tt). All 60 samples at the three corners converged with the 20 ns step (`signoff sim ... efficiency_mismatch --corner tt,slow_cold,fast_hot`, scratch copy of a151115): the worst was 103.06% at slow_cold, sample 13, the same sample that read 102.8% worst in the CI of commit 7f631dd at reltol 1e-5 with a 10 ns step, and the 60 runs took 2874 s of CPU, about 48 s each against 152 s for a run of the full bench. The 0.26 point difference is far inside the 8 points of margin. Note that ngspice's `reset` restores the options of the netlist's `.options` card and drops any set by `option` in the control block, so each deck sets reltol in its own card. On the cells with the read path's own bias the two settings no longer agree as closely. At tt the sampled bench reads 104.09% against 103.74% for the full bench, because the settled 5 nA frame's output differs by 30 uV (0.24252 against 0.24249 V). The 20 ns step alone does not move it (103.74% at reltol 1e-5 with the 20 ns step), while reltol 3e-5 reads 104.11% (`signoff sim ... efficiency_mismatch --corner tt --samples 0` on scratch copies of commit 3cdebc9). Which setting is nearer the converged value was not run. The row's worst sample read 100.71% at tt in a work-tree run of commit 8809b77, 5.7 points above its 95% limit against a difference of 0.35 points between the settings, and reltol 1e-5 in all 60 samples would cost about 35 more CPU minutes, which CI's budget does not hold.

**Settling on the whole chain.** The `settling` bench first fed one CDS and output stage from an ideal current, an ideal reset switch and ideal-fed bias diodes, and read slot 4 only, so it could not see the first slots' error. It then ran the front end through `frontend.inc` with the phase nodes driven through 1 kOhm, which left out the phase buffers and the skew between DYRSTA, which loads all four output stages, and SELAk. It also closed the ADC switch 0.25 us into the slot (0.125 us at 2 MHz), as the frame table of the architecture document (section Frame) gives, while `rtl/sequencer.sv` closes it together with DYRST at the start of the slot. The bench now instantiates the top `ambientreadout`, so that EN, CLAMP, RST, CDS, SH, SEL1 to SEL4 and DYRST reach the blocks through `phases`, and drives those pins at DVDD through 1 kOhm with 2 ns edges (`logic.inc`). The strobes follow the RTL. At 1 MHz the switch is closed from the start of the slot to 0.75 us and SEL is high from 0.125 to 0.875 us. The 2 MHz slots of four steps keep that pattern, with the switch closed up to 0.375 us and SEL high from 0.125 to 0.4375 us. Because the switch is closed while DYRST discharges OUT, the strobe no longer marks the start of the read, so `t_ns` and `t_1mhz_ns` now count from SEL rising at the pin, where the read current turns on. Each slot is read in its own run, which holds that read for 4 us and so also holds the sample at its normal time.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| t_ns, slowest 2 MHz slot from SEL rising (ns) | 153.0 (slot 4) | 169.0 (slot 3) | 192.0 (slot 2) |
| t_1mhz_ns (ns) | 149.7 | 149.1 | 177.0 |
| read_error_pct (% FS) | 0.0149 | 0.0032 | 0.0523 |
| read_error_2mhz_pct (% FS) | 0.0122 | 0.0127 | 0.0608 |
| slot_match_pct (% FS) | 0.0013 | 0.0056 | 0.0048 |
| fs_mv (mV) | 145.7 | 132.3 | 161.3 |
| CPU time of the eight transients (s) | 183 | 194 | 184 |

These come from `signoff sim signoff/ambientreadout.toml settling --corner tt,slow_cold,fast_hot -j 2 --samples 0` on the bench of commit 60fc0f2 and the cells of commit 8809b77, with the core extracted and the other blocks on the schematic. The previous bench on the same cells (a scratch copy of commit 8809b77, tt and fast_hot) read `read_error` 0.0150 and 0.0520% FS, `slot_match` 0.0010 and 0.0033% FS and `t_ns` 151.9 and 191.0 ns. At 2 MHz its strobe closed with SEL, so both count from the same point. The phase buffers and the sequencer's strobe therefore move the read error and the slot match by less than 0.003% FS and the stretch figure by about 1 ns. `t_1mhz_ns` roughly doubles (77.4 to 149.7 ns at tt) because the 1 pF now charges with OUT from SEL rising, where it used to join an OUT that had been rising for 125 ns. The previous bench took 124 s of CPU time at tt and 120 s at fast_hot in the same session. The 88 transistors of the phase buffers and 11% more timepoints around their edges account for much of the rise to 183 to 194 s. With reltol and the maximum step halved, a scratch copy of the previous bench moved `read_error` from 0.0149 to 0.0147% FS at tt and from 0.0518 to 0.0516% FS at fast_hot, `slot_match` by at most 0.0009% FS and `t_ns` by at most 4 ns, far inside the 0.1% FS and 250 ns limits.

**Strobe feedthrough in the held sample.** The frame samples where the strobe has fallen to 95%. At that point the falling gate had already coupled 0.07 mV (1 MHz) to 0.19 mV (2 MHz) into the sampling capacitor (settling bench at tt, cells of commit 1197661), which would have counted as read error in the held sample only. Both samples are now taken before the strobe leaves its high level.

**Output stages on H in the block benches.** `frontend.inc` now carries the four output stages, with SEL and DYRST low, so H is loaded by the level shifter as in the readout. At tt on the extracted core (cells of commit 1197661, `--samples 0`): `efficiency` 104.77% before and 104.84% after (eta2 53.43 and 53.39%, dark charge 4.583 and 4.595 fC), `linearity` 0.00170 and 0.00190% FS (0.00311 and 0.00316% FS through 130 nA), `crosstalk` 0.00130% FS in both. The runs took 147 and 155 s, 118 and 127 s, and 36 and 38 s of CPU time.

**Tolerances against CPU time.** With the read-path and stability benches added, one `signoff run signoff/ambientreadout.toml` took 145 CPU minutes (commit 8809b77, `-j 6`, work tree), near the 150 that CI may take. Three benches whose rows have wide margins now run at reltol 1e-4 instead of 1e-5. At tt on the extracted core (scratch copy of commit 1e7ec15 against the same benches at 1e-5): `crosstalk` read 0.011797% FS against 0.011732% FS (limit 0.5) in 117 s of CPU against 204 s; `linearity` read 0.00213 and 0.00374% FS against 0.00231 and 0.00405% FS (limit 1) in 87 s against about 100 s; `offset` gave the same three mismatch samples to 0.1 uV (-0.4044, -1.2471 and -0.9064 mV, limit on sigma 3 mV) in 43 s against 50 s of CPU. The efficiency, supply and wake benches keep reltol 1e-5, because their figures are microvolts against limits of a few times that.

## Compensation off the detector node

The dark frame after wake delivers 3.9 to 4.2 fC because Cc runs from G to IN: every mV that G moves in the window draws Cc dG through IN into INT. Three ways of taking the compensation off IN were built on the schematic and simulated (`signoff sim` of scratch copies, tt, slow_cold and fast_hot), and none was kept. The cells stay on their signed-off compensation.

**Cc from G to ND.** Worked by hand before any run. The current that Cc takes from G enters ND and returns to G through the input cascode, so a capacitor from a cascode's drain to its own source bypasses the cascode and leaves the loop as it was. It was not built.

**Attempt 1: G to AVSS, then to VCOM, through 0.12 to 2 pF and 0.6 to 0.9 MOhm.** Referred to AVSS, G no longer followed VCOM's wake swing (up to 150 mV at tt) while IN did, and efficiency at fast_hot fell to 79%. Referred to VCOM it recovered, and the dark frame read 0.3 to 1.2 fC. The loop's crossing with a fixed zero scales with the injection device's gm, which grows 65 times from 2 to 130 nA, and the pole at G (about 77 fF) caps the crossing near 1e7 rad/s. So 2 nA settled too slowly, and the dark-subtracted transfer at 2 nA read 47 to 75%. Smaller zero capacitors that settled 2 nA left 24 to 35 deg of margin. Two side findings carry over to any later attempt. First, the well of the injection device on IN couples about 16 fF of gate-to-well charge from G into IN. Second, the park replica's 0.5 um sink ran at 23 to 38 nA over the corners instead of 25 nA, and the park buffer sat 1 to 26 mV below its replica because of the unequal drain voltages of its mirror.

**Attempt 2: a 15 fF Cm from G to IN, 0.12 pF and 900 kOhm to VCOM, and a tracking branch.** The tracking branch was an injection replica into an NMOS diode at node ZA, with 1 pF from G to ZA. The degeneration was removed and VCN lowered (loop gain at 130 nA at slow_cold rose to 41 dB). On the schematic the margin was 52.8 deg or more, the dark frame 0.45 to 0.68 fC, and eta2 100 / 92 / 82%. An independent reading of the change found two faults (review rows U1 and U2). When G falls at wake, the diode node is dragged to 13 mV and climbs back on the replica's current only, so wake_current missed (6.9 us at slow_cold). And the diode ties G to AVSS through 1 pF, so supply_step rose to 0.28 to 0.47% FS.

**Attempt 3: the tracking branch as an injection replica at zero drain-source voltage from ZA to VCOM.** This replica carries no DC current, and its conductance of Iph/Ut follows the photocurrent. Without the branch, supply_step read 0.03 to 0.04% FS (tt, fast_hot). With it, on the extracted core (commit 75bbee0): margin 47.9 deg at fast_hot (46.7 deg at ff, 1.08 V, 0 C), dark frame 0.76 / 0.76 / 0.82 fC (met), eta2 89.6 / 86.2 / 92.0%, wake_current 4.2 to 4.5 us (met), loop gain at 130 nA 41.0 dB (met) and supply_step 0.07 / 0.31 / 0.13% FS. The locked model_agreement row missed, at 1.70% FS at tt. The 50 and 75 nA frames after wake delivered 2% more than before, because the 1 pF from G to ZA must be recharged by about the 110 mV that G moves at wake, through a replica that carries only about one photocurrent. We estimate that recharge at no less than about 1 us for any size that keeps the 130 nA zero under the crossing. So the branch cannot settle within the 3.6 us between CLAMP and CDS.

**What was kept.** The drawn core's shorter joined G and GA node (GA's cascode drains face each other with no track, and the loop devices' stripes meet only at their bus ends) holds the signed-off circuit at 7.3 fF against the schematic's 10 fF (signoff run signoff/core.toml on commit f233156). The loop margin on that layout is 54.6 deg at fast_hot.

**Settled frame that stopped at RST.** On the redrawn core, the clean-clone CI run of commit c1062e0 stopped one of the 60 mismatch runs of the efficiency bench (slow_cold, sample 4). The first settled frame hit "Timestep too small" at RST falling (20.002 us), so the row read no value and the configuration ended SIGNOFF FAIL. The same sample ran on the older core. The settled frames now run with a maximum step of 10 ns instead of 20 ns. Run with 5 samples at slow_cold, every sample gave a value (worst 103.11%), and the nominal figure stayed at 105.317% (`signoff sim ... efficiency --corner slow_cold --samples 5`).

## Room for G at full scale

**Mirror crushed at slow_cold, again.** At 130 nA and slow_cold (ss, 1.08 V, 0 C) the loop gain was 17.4 dB (`loop` bench, extracted core, commit e0d257f). VCOM sits at 0.551 V there (1.08 V less 0.14 V of tail room and 0.39 V of input Vsg), the 450 kOhm rhigh read about 646 kOhm at that corner and dropped 84 mV, and the injection device needed 0.365 V, so G fell to 0.106 V with the load drain at 0.096 V: the load cascode had 10 mV across it (`oppoint` with `--at iph1=130n`). G needed about 0.2 V more. Every run below is `signoff sim signoff/ambientreadout.toml loop` on the schematic, at tt, slow_cold and fast_hot and at the crossings ss 1.08 V 70 C and ff 1.08 V at 0 and 70 C; "margin" is the worst of them.

| Attempt | dc130 at slow_cold | Margin | Why not kept |
|---|---|---|---|
| Signed-off cells | 17.5 dB | 55.6 deg | |
| Degeneration removed | 39.3 dB | 38.0 deg | the zero gm/Cc rose to the crossing |
| Mirror loads 30/4 and VCN diode 3/8 alone | 20.5 dB | 55.5 deg | G stays where VCOM, the degeneration and Vsg put it |
| VCN diode 3/8 alone | 17.0 dB | 57.0 deg | the loads leave saturation instead |
| Injection 16/0.5, 200 kOhm rhigh, loads 30/4 | 41.7 dB | 48.1 deg | thin at slow_cold, and the margin fell |
| The same with the loads back at 10/4 and tail room 0.10 V instead of 0.14 V (VCOM resistor 80 kOhm) | 35.2 dB | 58.5 deg | the loop gain fell with the tails' room at slow_cold |
| No degeneration, Cc 0.29 pF, injection 16/0.5, loads 30/4 | 54.4 dB | 47.3 deg | Cc 60% larger, and the dark charge grows with it |
| 100 kOhm rhigh, Cc 0.25 pF, loads 30/4 | 42.5 dB | 50.3 deg | Cc 40% larger |
| Injection 40/0.5, 300 kOhm rhigh, loads 30/4 | 42.7 dB | 53.8 deg | rhigh reads 1.43 times its value at slow_cold |
| Injection 40/0.5, 250 kOhm rppd, loads 30/4, VCN diode 3/8 | 50.0 dB | 53.1 deg | review rows V1 to V3 and V7 |
| Injection 32/0.5, 250 kOhm rppd, loads 20/4, VCN diode 2.5/8 (kept) | 45.8 dB | 50.2 deg | |

The margin at 130 nA is set by the zero gm/Cc against a crossing that cannot pass gm_a/(2 pi Cd), about 2.8 MHz with 6 uA in the input device and the 10 pF detector: the degeneration lowers gm, a larger Cc lowers the zero, and the dark charge grows with Cc. Degeneration in rppd keeps its value over temperature, so it costs 32 to 35 mV at full scale at every corner, where rhigh cost 84 mV at slow_cold and gave least at fast_hot. A wider injection device gives about 18 mV of Vsg for each doubling at 0 C, but at 40 um it carried about 4.5 nA with G at IN at fast_hot (review row V7) and leaked 326 pA into INT with G held off (82 pA at 8 um; `leakage` at fast_hot), so it is 32 um (266 pA at fast_hot in the `model` bench on the schematic). Mirror loads of 30/4 raised the systematic offset at fast_hot to -1.34 mV; at 20/4 with the VCN diode at 2.5/8 it is -1.01 mV (`oppoint` at 5 nA, against -0.78 mV before). The park replica is five of the new injection devices, so CLAMP still parks G at its 5 nA level (review row V1).

**Supply step inside the window.** A 10 mV AVDD step moves VCOM by 10 mV, because VCOM is set a fixed drop below AVDD for the input devices' tails. VCOM follows over about 0.5 us and overshoots by 26% (scratch copy of the `supply` deck at tt, VCOM, IN2 and G2 saved). IN follows VCOM, G must follow IN, and the output moves through IN's capacitance to the substrate and through G's lag at 130 nA. Three attempts, each a `supply` run at tt, slow_cold and fast_hot on the schematic:
1. The loop gain at full scale above: slow_cold from 2.40% to 0.127% FS; tt and fast_hot 0.095% and 0.103% FS. Steps late in the window now set the figure.
2. A 30 kOhm rppd in series with the 8 pF VCOM decoupling, which damps the follower: 0.085 to 0.095% FS, with wake at 2.5 us. Not kept in this change: with it the follower no longer needs its 1.5 pF Miller capacitor, so the planted fault that shrinks that capacitor (`tests/faults/vcom_miller_small.patch`) read 2.40 us on `wake` and would go uncaught, and the follower's damping belongs with its own return-ratio bench (`vcom_loop`).
3. The injection device's well on VCOM instead of IN, to take its well capacitance off IN: 0.079 to 0.140% FS, and the margin fell to 45.8 deg at ff, 1.08 V, 70 C. Not kept.
Later the follower kept its damping as a 120 kOhm nulling resistor in series with its Miller capacitor (section "Stability of the follower and the park buffer"), and the planted fault now aims at that resistor. In the CI of commit edb4143 the row then read 0.160 / 0.091 / 0.167% FS (tt, slow_cold, fast_hot), still missed at tt and fast_hot. The 30 kOhm in series with the decoupling read 0.178% FS at fast_hot on the present core (an independent run, design review row W1), so attempt 2's schematic figure does not carry over.
On the drawn core IN1 has 16.4 fF to AVSS (substrate; `signoff extract signoff/core.toml sbdi_core` on commit 2241725), which turns the 10 mV on VCOM into about 0.16 fC in the integrator. On the first drawing (the degeneration in 22 segments, 16.5 fF in all) the parts were 5.9 fF from IN1's track across the input row, 3.0 fF from Cc's bottom plate, 2.5 fF from the column track and the rest from the clamp, bypass and injection devices' junctions and wells (a scratch Magic extraction of the core with IN1's vias cut).

**Degeneration in segments lost the operating point.** The first drawing of the 250 kOhm rppd was 22 segments of 22.14 um in series. On the extracted core the operating point failed at slow_cold (gmin and source stepping failed with a singular matrix at the segments' junctions, and the transient operating point ran for over 30 minutes in the efficiency bench), and a schematic with the same 22 segments failed the same way (`efficiency` at slow_cold). One rppd bent into 22 legs (b = 21, 21.44 um a leg, 487 um in the model's effective length) converges on the schematic with the same figures as one straight 487 um device, and the drawn core uses it.

**The kept change on the drawn core.** `signoff run signoff/ambientreadout.toml` on commit 2241725 (extracted core, bent rppd): loop gain at 130 nA 45.9 dB at slow_cold (62.2 dB at tt, 61.8 dB at fast_hot), margin 52.0 deg at fast_hot, wake 3.56 us and wake_current 4.37 us at worst, nonlinearity through 130 nA 0.018% FS, and supply_step 0.170 / 0.099 / 0.184% FS (tt, slow_cold, fast_hot) against 0.107 / 2.36 / 0.114% FS before. The full-scale loop gain and slow_cold's supply figure came at a cost in the other rows: the dark frame reads 4.58 / 4.41 / 4.95 fC (3.90 / 4.20 / 3.99 before), eta2 53.4 / 54.2 / 53.5% (57.9 / 59.3 / 59.8), the offset current at fast_hot -243 pA (-157), the leakage into INT in the model bench 194 pA at fast_hot, the neighbours in overload 0.22 and 0.25% FS at tt and fast_hot (0.003 and 0.12), and supply_step at tt and fast_hot. The same run took 1855 s in its rows against 1488 s in the clean-clone CI run of commit e0d257f: the efficiency bench's 63 runs took 11,084 s of CPU time against 8,928, supply 641 s against 436 and offset 502 s against 376 (each run's folder times).

## Sizing script

`scripts/size.py` (the `sizing` bench) derives the main sizes from the specification's figures and from gate sweeps of the kit's lv devices, and compares them with `cells/`. The typical sweep runs on signoff's header. A size whose constraint binds at another corner takes its device data from a second sweep in the same bench, which loads that corner's model sections from the kit (ss, wcs passives, 1.08 V, 0 C for slow_cold and ff, bcs passives, 1.32 V, 70 C for fast_hot, as the locked corner file gives them). A capacitor sized at another corner is compared as the typical value of the same drawn square. The sweeps include the extracted core's netlist, as signoff asks, but the sizes are read from the cell files, so every size below is a schematic size. Figures are from `signoff sim signoff/ambientreadout.toml sizing --corner tt` on commit 35430c1 unless an entry names another.

**Sweep refused by ngspice.** With every transistor quantity of the 120 swept devices on one `save` line (1200 vectors), ngspice printed "save: too many args" and ran the sweep with nothing saved, so `wrdata` wrote one operating point on every row. The script now saves and writes one group for each device kind and length, reads the log for such messages, and refuses a sweep whose drain current does not rise with the gate voltage (commit 6498f4d).

**Gate capacitance without overlaps.** PSP reports the overlap capacitances (cgsol, cgdol) apart from cgg and cgd, so the first loop model saw 3 fF of gate-drain capacitance on a 32 um injection device and gave 65 deg for the cell's Cc. The sweep now saves both (commit 6498f4d).

**Output conductance at a 0.1 V load drain.** The loop model took the mirror load at a 0.1 V drain, where the 20/4 load has 16 to 21 uS of gds. Evaluated on the fast_hot sweep (a scratch run of the first model), its loop gain at 130 nA was 46 dB against the 61.8 dB of the `loop` bench, and the low pole at G added phase, so the model gave 62 deg for the cell's Cc where the extracted core gives 52.0 deg. The drain now comes from the wide-swing bias, the VCN diode's Vgs less the load cascode's Vgs with its source on that drain: 0.120 V at tt and 0.145 V at fast_hot (the bias cell's comment gives 0.13 to 0.19 V from simulation). The model then gives 57.2 dB and 54.3 deg for the cell's Cc at fast_hot. The same drain moves the offset budget's load area from 76.9 to 78.6 um2.

**VCOM's move through the detector.** The first budget let VCOM follow the overloaded input by Cd / (Cd + Cdec), as the vcom cell's comment has it, and asked for no decoupling at all. The overloaded loop regulates IN against VCOM, so the charge it takes from the detector (Cd times the start above VCOM) must come out of Cdec, and VCOM moves by Cd Vstart / Cdec. The extracted run with 2 pF fits this form: VCOM fell 0.2 V from a 44 mV start, where Cd / Cdec gives 220 mV and the comment's form 37 mV. The script uses Cd / Cdec. The comment in `cells/vcom.sp` still gives the old form, and this change does not touch that cell.

**Hold capacitor from the drift of a held read.** kT/C alone asks for 41.1 fF on H, which left the larger hold capacitor of the read path change (70 fF, the output stage fed from its own diode) counted off. While a channel is read, the level shifter's gate leaks into H, and the `read_error` row compares each sample with the same read held 4 us longer. The script now also sizes the hold capacitor from that drift, C = I t / dV at fast_hot, where the gate current is largest, and takes the larger of the two sizes. I is the shifter's net gate current (PSP's ige) from the fast_hot sweep, for the 4/0.5 lv PMOS at its 0.5 uA read current with its well and source on B. With H at the clamp level it is 1.53 pA and at full scale 0.54 pA, because the drain side then pulls the other way, so the larger is used. dV is half of the row's 0.1% of the ADC's 0.16 V, referred to H through the output stage's gain of 0.947 at fast_hot, which gives 84.5 uV. The other half is left for the read's own settling.

The gate current is taken rather than a junction leakage because every junction of the shifter lies on B or AVSS, and none is on H. The sample switches on H are left out, since as drawn they drifted H by under 0.01 mV/us (entry "Sample switch dummy"). A scratch operating point at fast_hot with X held at H gave them 1.2 to 1.6 pA into H, mostly the PMOS switch's gate overlap to AVDD, so they would matter if X sat at H during a read. X's bias in a read was not separated in a run. The sweep's drain grid now reaches 0.8 V, because B passes 0.6 V at a full-scale read at fast_hot. The look-ups interpolate linearly between grid points, so the other sizes did not move.

The run on the cells with the read path change applied (commit 0eeec80, cells not committed) gives 74.7 fF for the hold capacitor as a typical square against the cell's 71.1 fF, within its 10%. The same equation puts the cell's drift at 0.052% FS in a 4 us held read at fast_hot. On those cells Ccds asks 0.84 pF (0.52 pF with the 40 fF hold), the sink 2.22 uA, and `sizes_off` reads 3 (Ccds, Cc and the VCOM decoupling). The script now reads the level shifter's source as a copy of the output stage's own diode (xmnb and xmpd), so it runs only on cells that carry that change.

### Sizes and their constraints

| Size | Constraint | Corner | Script | Cell | Off |
|---|---|---|---|---|---|
| Cint | C = I T / V with the plan's 0.1625 V on INT at full scale | tt | 2.00 pF | 2.004 pF | no |
| Hold | the larger of kT/C of 0.3 mV at H less H's other loads (41.1 fF, tt) and a 4 us held read drifting by half the `read_error` limit (74.7 fF, fast_hot); read path change, commit 0eeec80 | fast_hot | 74.7 fF | 71.1 fF | no |
| Ccds | share gain Ccds / (Ccds + C_XH) that keeps 128 mV at the ADC (the `full_scale` row's floor) after the followers' 0.951, with INT's swing on the wcs Cint | slow_cold | 0.52 pF | 4.0 pF | yes |
| Input PMOS area | the larger of the offset budget (72.7 um2) and the width at which VCOM's ceiling, AVDD less 0.14 V of tail room less the input Vsg at 6 uA, reaches its floor, G's 0.20 V plus I Rdeg plus the injection Vsg at 130 nA | slow_cold | 148.8 um2 | 160 um2 | no |
| Mirror load area | offset budget, least total area | tt | 78.6 um2 | 80 um2 | no |
| Injection width | G at 0.20 V at full scale | slow_cold (plan's kit points) | 31.9 um | 32 um | no |
| Rdeg | gm R = 1 at 130 nA | tt | 250 kOhm | 247 kOhm | no |
| Amplifier current | the plan's loop budget, gm_a = 0.8 C_in gm(130 nA) / (0.7 us gm(5 nA)) | tt | 6.08 uA | 6 uA | no |
| Cc | 60 deg at 130 nA in the two-node loop model, with 9.79 fF of extracted wiring on the joined G and GA node | fast_hot | 0.250 pF | 0.183 pF | yes |
| VCOM decoupling | Cdec = Cd Vstart / dV, with Vstart = 38.7 kOhm x 1.35 uA and dV = 0.5% of the full-scale charge over 0.88 x 16.4 fF (112.6 mV) | tt | 4.64 pF | 8.0 pF | yes |
| Output sink | a full-scale read from the discharged output settles to 0.16 mV in 250 ns: B slews, then the follower's C/gm, B's own pole and the ADC's 7 kOhm switch act in series | fast_hot | 2.21 uA | 2 uA | no |

The input PMOS and the output sink now match. At slow_cold VCOM's floor is 0.551 V, which leaves the input device 0.389 V of Vsg under 1.08 V, and 148.8 um2 at L = 1 um carries 6 uA at that Vsg. The cell's 160 um2 needs 0.387 V, so it keeps 2.4 mV in hand. The tail room of 0.14 V is what the VCOM replica leaves. The attempt with 0.10 V (section "Room for G at full scale") lost loop gain at slow_cold. With the plan's 0.12 V the same equation gives 85 um2 (scratch run on the same sweep). For the sink, a full-scale read steps OUT by 0.453 V from AVSS, and B slews 0.58 V on 0.5 uA into 23 fF in 26.8 ns. The rest of the 250 ns is shared over ln(step / band) = 7.95 time constants. This budget is first order. With the settling bench's stronger switch (about 0.2 kOhm at fast_hot) it gives 211 ns at 2 uA and 366 ns at 1 uA (a scratch evaluation), where the bench measured 237 ns and 257 ns, so it is neither a bound nor a fit of the measured read.

Three sizes stay off, so `sizes_off` reads 3. No cell was changed.
- Ccds is 4.0 pF where the chain gain asks for 0.52 pF. With the cell's 4 pF the chain model gives 0.939 at slow_cold, the gain that the frame bench measured there (extracted core, commit 2241725). The two other constraints ask for less. X and H alone carry 50.7 fF, more than the 46 fF of 0.3 mV kT/C. The clamp's charge injection lands on X while X sits at VCL whatever the signal, so it is a pedestal that the dark frame removes and it sets no size. The cell's 4 pF costs 1.26% of gain and about 2,670 um2 a channel. It keeps the full scale at 152 mV at tt against the specification's 0.16 V, where 0.52 pF would leave the `full_scale` row at its floor at slow_cold with no margin.
- Cc is 0.183 pF where the plan's 60 deg aim at fast_hot asks for 0.250 pF. The cell gives 54.3 deg in the model and 52.0 deg on the extracted core, and 45 deg needs 0.106 pF. The cell stays under the aim because Cc is part of the capacitance from G to IN that carries the dark frame's creep (the entry "Loop margin at 130 nA" above, and the plan's section "The slow mode"). The plan's settling bound at 5 nA, Cc / gm(5 nA) under 0.7 us, allows only 0.056 pF.
- The VCOM decoupling is 8.0 pF where the overload budget asks for 4.64 pF. With 8 pF VCOM moves 65 mV at the overloaded channel's release. The 8 pF came from the extracted overload runs (0.21% FS with 4 pF, 0.12% with 8 pF at fast_hot, section "Overload: one shared clamp level"), which also raised the loop margin at fast_hot from 51.2 to 54.1 deg. Taking VCOM's move as Cd Vstart / Cdec, those runs moved the neighbours by about 0.0016% FS per mV, a third of what the 16.4 fF path gives. Since the room for G at full scale, though, the row reads 0.25% FS at fast_hot and 0.378% at ff, 1.08 V, 70 C with 8 pF, so the budget's 4.64 pF is not shown to hold the row on the drawn core.

The typical sweep follows the corner that signoff sets, so the row holds at tt only.

## Stability of the follower and the park buffer

Unless an entry says otherwise, every figure in this section is from `signoff sim signoff/ambientreadout.toml` of commit a93495e with `--samples 0` (schematic bias and vcom, extracted core). The cells are those of commit 1197661.

**Follower loop cut where a second path stayed closed.** The first `vcom_loop` cut the follower at XMf1's source and body, and read a return ratio of -12 at DC, which is positive feedback (tt). VCOM also reaches XMf1's gate. The standby stack's diode XMvds sets VTT one Vsg above VCOM, the weak keeper XMvkeep ties VTT to the replica node VT, and so VQ moves by about 0.08 times VCOM. With the source cut, that path closed a loop through XMf1's gate, XF and XMf2 whose gain was above one, and VCOM alone showed -5.4 kOhm at DC. The bench now cuts XMf1's drain, which every path of the loop passes. The keeper's path is positive feedback of about 0.08 in the closed follower, which costs a little loop gain and is harmless.

**Follower margin of 30 to 33 deg.** `vcom_loop` reads 31.9 deg at tt, 30.3 deg at slow_cold and 33.3 deg at fast_hot (130 nA; 5 nA is 1 to 2 deg better), with the crossing at 0.66 to 0.72 MHz and 39 to 42 dB of loop gain at DC. This margin is the ring that VCOM shows after CLAMP falls (damping ratio near 0.28, one extreme every 0.57 us). The follower is a two-stage loop with XCm as its Miller capacitor, and the 8 pF decoupling puts its output pole beside the crossing. A resistor in series with XCm is proposed for the follower and not yet built, so the row stays pending (next entry). `wake` prints the ring as `vcom_ring_mv`, VCOM's largest distance from its value at 15 us from 1 us after CLAMP falls: 9.89 mV at tt, 8.04 mV at slow_cold and 5.75 mV at fast_hot.

**Damping the follower.** Three ways were run on scratch copies of commit a93495e with cells/vcom.sp changed, each with `vcom_loop`, `overload` and `loop` at fast_hot, where the decoupling's resistors and capacitors are lowest. Against 33.3 deg, 0.250% FS and 52.0 deg for the cells as they stand:

| Change | vcom_loop | overload | loop |
|---|---|---|---|
| 30 kOhm rppd in series with the 8 pF decoupling | 54.0 deg | 0.429% FS | 49.7 deg |
| 50 kOhm rppd in series with the 8 pF decoupling | 60.7 deg | 0.647% FS | 48.7 deg |
| 4 pF on VCOM and 4 pF behind 50 kOhm | 43.4 deg | 0.284% FS | 51.1 deg |
| XCm 3 pF | 45.0 deg | 0.314% FS | 52.1 deg |
| XCm 4.5 pF | 51.4 deg | 0.313% FS | 52.1 deg |
| 80 kOhm rppd in series with XCm | 55.9 deg | 0.240% FS | 51.8 deg |
| 120 kOhm rppd in series with XCm | 65.8 deg | 0.231% FS | 51.6 deg |

A resistance in series with the decoupling damps the follower but takes the decoupling away from VCOM above about 0.4 MHz. An overloaded channel then moves VCOM further as its loop empties IN, and VCOM's higher impedance near 1.8 MHz costs the injection loop its margin. A resistor in series with the Miller capacitor instead moves the Miller zero from the right half plane to the left (near 1 MHz at 120 kOhm), leaves the decoupling on VCOM and costs no current. The 120 kOhm resistor was read independently before it was built (rows X1 to X3 of the review table) and is now in the cells.

**Follower cut inside the nulling loop.** With the nulling resistor in, the cut at XMf1's drain left one loop closed: XF through XMf2 to VCOM and back through XRm and XCm to XF. The cut then read 65.8 deg at fast_hot where a cut at XMf2's gate, which every path of the follower passes, reads 57.9 deg (an independent scratch run on signoff's netlist, matched by the bench after the change). Before the resistor the two cuts agreed within 1 deg. The bench now cuts XMf2's gate and reads 61.8, 64.2 and 57.9 deg at 130 nA (tt, slow_cold, fast_hot; 5 nA is 2 deg better), with the crossing at 1.1 to 1.4 MHz. With the resistor left out, as in the planted fault, it reads 31.3 deg at tt. The zero sits at 1.35 MHz at tt and 1.9 MHz at fast_hot, because XMf2's 1/gm (37 to 46 kOhm) adds to the resistor's 120 kOhm. With one channel at 1.3 uA at fast_hot that 1/gm reaches 115 kOhm and the zero returns to the right half plane near 14 MHz, twenty times the crossing, where the follower still keeps 52 to 53 deg.

**Planted follower fault.** The first planted fault on the follower drew its Miller capacitor 7 um square, and the `wake` row caught it. With the nulling resistor the same slip no longer applies, and the row that guards the compensation is the follower's own margin. The fault now leaves the nulling resistor out (`tests/faults/vcom_nulling_left_out.patch`), which is the follower as it stood before, and `vcom_follower_phase_margin` catches it (31.3 deg at tt with the gate cut; the earlier drain cut read 30.3 and 33.3 deg at slow_cold and fast_hot, and the two cuts agree within 1 deg without the resistor).

**Park buffer.** `park_loop` cuts the buffer's unity feedback at XMbi2's gate and reads 92.9 deg at tt, 91.0 deg at slow_cold and 111.4 deg at fast_hot, with the crossing at 11 to 28 MHz. Its loop gain at DC is only 11 to 19 dB. With CLAMP high each channel's amplifier still drives its own G, and we expect the cause there: the clamp holds IN through the 40 kOhm of its clamp level, so each injection loop keeps some gain and pulls G toward its own balance against the buffer. This was not separated in a run.

**Crosstalk through the frame.** The old bench, with its one step at 6.0 us after EN (0.875 us after CDS falls), read 0.0013% FS at tt (commit 1197661). A step 0.5 us before CDS falls reads 0.014% FS, ten times more, because VCOM's ring then lands in the window. The bench now steps channel 2 at four onsets (0.5 us before CDS falls, 0.375 and 1.625 us after it, 0.125 us before SH falls), rising and falling. A working version of the deck with eight single frames after wake and two shared reference frames took 222 s of CPU time at tt. The bench therefore runs one wake and eight windows 7 us apart with EN held high, and a reference run in which channel 2 holds each window's starting level and changes it 0.5 us after SH rises. Both runs carry every PWL corner of both patterns, so they share their breakpoints. Every quiet channel's change agreed with the single-frame runs within 0.8 uV. The bench took 154, 137 and 152 s of CPU time (tt, slow_cold, fast_hot) and read 0.0139, 0.0149 and 0.0147% FS, worst each time for the rising step before CDS falls. With reltol 5e-6 and a 25 ns maximum step at tt, the figure moved from 0.01387% to 0.01400% FS and no change moved by more than 0.3 uV.

**INT ringing in overload.** While the antiblooming loop holds INT1 at ten times full scale, the `overload` bench prints INT1's highest point above the level held at SH falling and its peak-to-peak over the last microsecond of the window. INT1 overshoots the held level (0.270, 0.292 and 0.253 V) by 79.6, 82.1 and 62.7 mV and rings down over about 1.2 us (tt), and over the last microsecond it still moves by 0.50, 5.11 and 0.07 mV (tt, slow_cold, fast_hot). At slow_cold IN1 is itself 0.19 to 0.22 V above VCOM, so the overloaded channel's loop is out of range there.
