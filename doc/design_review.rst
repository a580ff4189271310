Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each row below is a fault they showed with a failing case, the fix the design carries, and the test or run that covers it. Rows R21 to R23 come from a second review of the plan, rows S1 to S9 from the review of the first cut and the plan for the drawn core, rows T1 to T9 from the review of the signed-off readout, rows U1 to U5 from an independent reading of a proposed compensation off the detector node, which was not kept, rows V1 to V11 from an independent reading of the proposed room for G at full scale, before it was drawn, row W1 from the fourth review of the signed-off readout, rows X1 to X3 from an independent reading of the follower's nulling resistor before it was built, and rows Y1 to Y4 from an independent reading of the read path's own bias before it was built. "Not yet run" means no bench or recorded run covers the row today; it stays open until one does.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An efficiency ratio taken against the same frame without the shunt hides charge the loop never delivered, so a front end that injects almost nothing reads near 100%.
     - blocks row
     - eta = (V1 - VZ)/(V10 - V5): the after-wake frame against a frame with RST held, over the slope of two settled frames without the shunt.
     - ``efficiency`` bench, every corner. The planted slow-loop fault is not built yet.
   * - R2
     - At 130 nA the injection PMOS is still in weak inversion (gm near 3.9 uS), and Cc of 0.3 pF leaves 13 to 40 deg of margin.
     - blocks row
     - About 6 uA a channel for gm_a, 600 kOhm of source degeneration (gm at 130 nA divided by three) and Cc of 0.14 pF.
     - ``loop`` bench (Tian's method, 5 and 130 nA), every corner.
   * - R3
     - Cc makes the loop a Miller integrator, so at 5 nA G is still far from its level when CDS falls.
     - blocks row
     - Cc sized against gm at 5 nA. The bench prints G's distance at CDS falling from its level at the end of the window.
     - ``efficiency`` bench prints ``g_dist_mv``, every corner.
   * - R4
     - G pulled to AVDD in standby is still 0.2 V off when CLAMP falls.
     - blocks row
     - CLAMP parks G at a replica of its 5 nA level, buffered while EN and CLAMP are both high, so the amplifier cannot pull it away.
     - ``wake`` and ``efficiency`` benches.
   * - R5
     - With G at AVDD the input PMOS conducts backwards into CS in standby.
     - blocks row
     - G parked low, CS parked at VCOM and CG at AVSS, so no input device conducts.
     - ``power`` bench prints the standby current; the supply ramp with EN low at fast_hot (``make records``) found no input device conducting backwards and settled at the power bench's standby current.
   * - R6
     - The mirror gap (G against CG) leaves 0.65 mV of offset at slow_cold and puts a strong-inversion mirror in triode.
     - costs margin
     - The input devices and the mirror loads are both cascoded, so the reference and the channels see equal drain voltages; systematic offset at 5 nA is -0.16, +0.05 and -0.79 mV at tt, slow_cold and fast_hot (``oppoint`` bench).
     - ``offset`` bench (mean of the samples), ``efficiency`` at slow_cold.
   * - R7
     - A fixed antiblooming bias moves 0.16 V over the corners and clips full scale at fast_hot or misses the cascode limit at slow_cold.
     - blocks row
     - A comparator of about 30 nA per channel senses INT against VATB (a PBO copy in rppd, 0.21 to 0.28 V over corners) and drives a narrow NMOS sink. At fast_hot, 130 nA and INT at 0.19 V the sink takes 0.18 nA.
     - ``linearity`` and ``frame`` at fast_hot; ``overload`` row.
   * - R8
     - IN staying near VCOM at many times full scale was not shown.
     - costs margin
     - Overload case: IN within 1 mV of VCOM, neighbours within 0.5% FS.
     - ``overload`` row at every corner, with a degeneration bypass and a flipped follower on VCOM. IN1 stays within 0.5 mV of VCOM at fast_hot, 44 mV at tt and 344 mV at slow_cold, where the stack cannot carry 1.3 uA. Neighbours move 0.31% FS at slow_cold and 1.4% FS at fast_hot, which misses the row. Open.
   * - R9
     - The NMOS output follower had no static current and never settles to 0.1%.
     - blocks stretch row
     - A sink under the follower during SELk, 2 uA (1 uA left a 257 ns read at fast_hot).
     - ``settling`` bench.
   * - R10
     - A level-shifter gate left floating behind SEL shares charge with H, so a 5 nA frame after a 130 nA one reads wrong.
     - wrong in use
     - H is the level shifter's gate; SELk only biases the stage; a 25 nA trickle keeps the shifter output one Vsg above H between reads.
     - ``settling`` bench reads zero after full scale; the two-frame run at tt (``make records``) reads the 5 nA frame after a 130 nA one within 0.014 mV of a lone 5 nA frame.
   * - R11
     - The level-shifter bias powered down with EN before the readout.
     - blocks function
     - Output biases come from the always-on IBIAS mirror (PBO and the IBIAS diode).
     - ``frame`` bench.
   * - R12
     - SH with RST, EN and CLAMP, DYRST with the ADC sample, and the end of readout with the last sample shared steps.
     - costs margin
     - Each pair is one 125 ns step apart; START is ignored until the frame ends.
     - ``frame`` bench; ``tests/test_sequencer.py`` checks every edge and the START lock-out.
   * - R13
     - The frame figure, a fit residual, cannot see an inverted or weak chain.
     - row cannot fail
     - The frame bench prints the gain with its sign; the project's ``transfer`` row holds it between 0.7 and 1.05.
     - ``frame`` bench, ``transfer`` row.
   * - R14
     - Wake measured on IN alone is met by the clamp itself.
     - row cannot fail
     - The wake figure is the later of IN1 and G1 within 1% of their settled values.
     - ``wake`` bench.
   * - R15
     - A crosstalk step at RST falling lands before CDS releases and is partly cancelled.
     - costs margin
     - The step comes at 6.0 us, inside the CDS window.
     - ``crosstalk`` bench.
   * - R16
     - INT leakage at 70 C through a short reset NMOS is near 1 nA.
     - costs margin
     - In this kit a longer lv NMOS leaks more, so the reset switch is 0.15/0.13 (0.1 nA at 0.1 V, fast_hot); the efficiency frames see its leakage through VZ.
     - ``efficiency`` at fast_hot.
   * - R17
     - The VCAS arithmetic was wrong and the stack only closes with the injection and cascode wells on their sources.
     - minor
     - Both wells are on their own sources; the cascode gate is at AVSS.
     - ``oppoint`` bench prints the front end's node voltages at rest at each corner (run with ``signoff sim``; no row uses it). The datasheet table is not written yet.
   * - R18
     - The CI time had no basis.
     - costs margin
     - Tight tolerances only where microvolts matter; block benches leave ``phases`` out; CI wall time is recorded in the README.
     - CI run.
   * - R19
     - The noise budget used 60 nV/rtHz and left out the mirror and the CDS kT/C.
     - minor
     - Budget redone; the CDS kT/C (about 0.3 mV rms at H) is stated in the datasheet.
     - ``noise`` bench.
   * - R20
     - Full scale at the ADC is near 0.13 V, not the specification's 0.16 V.
     - minor
     - Chain gain raised to about 0.92 (4 pF Ccds, 48 fF on H, follower in an isolated p-well).
     - ``frame`` bench, ``full_scale`` row.
   * - R21
     - After wake a 5 nA channel whose loop balances 2 mV above VCOM waits 4 us for the photocurrent to charge IN, losing a third of its charge.
     - blocks row
     - CLAMP ties IN to VCLP, 4 mV above VCOM (more with photocurrent in the clamps), beyond the worst offset, so the loop settles by discharging IN.
     - ``injection_efficiency_mismatch`` row: the efficiency bench at 5 nA with 30 mismatch samples at every corner.
   * - R22
     - Full scale is 0.13 V against 0.16 V and no row holds the gain, so a chain of half the gain passes.
     - row cannot fail
     - Chain gain near 0.92; the ``full_scale`` row holds the 130 nA ADC sample within 20% of 0.16 V.
     - ``frame`` bench, ``full_scale`` row.
   * - R23
     - The ADC switch closed only after DYRST, so the 1 pF kept its previous sample and a falling read took about 270 ns.
     - blocks stretch row
     - The ADC switch closes at the start of the slot, so DYRST empties it too; the settling bench starts with the capacitor at full scale and reads zero.
     - ``settling`` bench, ``sequencer_smoke`` and ``tests/test_sequencer.py`` for the strobe timing.
   * - S1
     - Interleaved input and mirror units put each channel's cascodes 200 um apart, so GA and G crossed both arrays with about 30 fF on G against 10 fF in the schematic, and each 10 fF costs about 0.9 deg of margin at 130 nA.
     - blocks row
     - Each channel's input and load cascodes are single devices in its own column, so only their sources ND and M cross the arrays, and GA and G stay in the column.
     - ``g_wiring`` row of ``signoff/core.toml`` (extracted wiring on each G within 10 fF of the schematic's 10 fF), and ``loop`` on the extracted core.
   * - S2
     - RSTA swings 1.2 V and falls 125 ns before CDS, and each fF from RSTA into IN costs about 8 points of efficiency at 5 nA.
     - blocks row
     - RSTA runs along the INT end of the columns behind an AVSS line and reaches no IN track.
     - ``rsta_coupling`` row of ``signoff/core.toml`` (extracted RSTA to IN under 0.1 fF), with the planted fault ``tests/faults/rsta_beside_in1.patch``, which that row catches.
   * - S3
     - No single antiblooming PMOS can hold an overloaded stack at every corner, and an overloaded channel that drops out inside the window steps VCOM's load.
     - wrong in use
     - An antiblooming comparator of about 30 nA (PMOS pair on INT and VATB, NMOS mirror) drives a narrow NMOS sink on INT; a diode-connected PMOS bypasses the degeneration well above full scale; VCOM comes from a flipped follower while EN is high. Each channel has its own clamp level, since one shared level moved with the overloaded channel's current and started every neighbour's loop off balance, and VCOM has 8 pF of decoupling, since the overloaded channel's own release pulled VCOM through its detector capacitance.
     - Own row ``overload`` (neighbours within 0.5% FS with one channel at 1.3 uA; also prints the overloaded IN's excursion and that channel's error in the next frame) at every corner on the extracted core; ``make records`` runs it again at slow_cold and fast_hot.
   * - S4
     - The dark frame measures loop creep, not leakage: a dark channel still delivers about 2 fC in the CDS window, and a model that adds it at 100 nA is 0.6% FS high.
     - wrong in use
     - Leakage is INT's drift with the injection device held off through the G1 pin; creep is the dark frame's charge, a model term of its own.
     - ``leakage`` bench prints ``leak_pa``; ``efficiency`` bench prints ``creep_fc`` and ``dark_pct``, every corner.
   * - S5
     - The crossing record lacked ff, 1.08 V, 70 C.
     - costs margin
     - The crossing is added (``fast_hot_low``). Supply and temperature crossings run from the locked corners with ``--at``, and every crossing is rerun once the core is drawn.
     - ``make crossings``, recorded in the crossing record.
   * - S6
     - The loop's phase margin was under 2 deg above the limit at fast_hot and at ff, 1.08 V, 70 C before layout added capacitance.
     - blocks row once drawn
     - Cc 0.18 pF, VCOM decoupling 8 pF; the core brings out GAk and Gk as separate pins, joined in the top's netlist, so the loop bench breaks the loop on the extracted core.
     - ``loop_phase_margin`` row on the extracted core at every corner; ``make crossings`` at every crossing, extracted.
   * - S7
     - Efficiency reads 102.7 to 107.4%, and a figure above 100% hides a 3% error.
     - wrong in use
     - The bench also prints the integrator-level efficiency, the dark frame, the offset current and the capacitances they use; documents quote the parts.
     - ``efficiency`` bench (``eta_int_pct``, ``dark_pct``, ``ioffset_pa``, ``cint_pf``, ``cnode_pf``), every corner.
   * - S8
     - VCOM's output resistance (43 kOhm when measured, not the 11 kOhm assumed) carried every detector's current into the neighbours.
     - costs margin
     - A flipped follower drives VCOM while EN is high (0.6 to 0.8 kOhm at 10 kHz, 1.0 to 1.9 kOhm for a 1.3 uA step); the standby stack falls to 0.25 uA and the standby sink is off while EN is high.
     - ``crosstalk`` and ``overload`` rows on the extracted core at every corner; the ``vcom_rout`` record (``make records``).
   * - S9
     - The efficiency row with mismatch ran at tt only, while the offset is least favourable at slow_cold.
     - costs margin
     - The row runs at every corner, with 20 samples at each: with 30 at each, this configuration alone took 29.6 minutes on 8 cores on the extracted core, which leaves CI no room within its 30 minutes.
     - ``injection_efficiency_mismatch`` row.
   * - T1
     - The loop is not settled when the window opens at low light. Cc from G to IN draws Cc dG through IN, so a dark frame after wake delivers 3.9 to 4.2 fC, and the dark-subtracted transfer at 2 nA reads 57 to 59%.
     - wrong in use
     - Open. Three attempts to move the compensation off IN are recorded in the design notes. The best met the dark charge but missed the locked model agreement (1.70% FS at tt), so none was kept. With the room for G at full scale (T7) the dark frame reads 4.41 to 4.95 fC and eta2 53.4 to 54.2% (run of commit 2241725, extracted).
     - Own rows ``dark_charge`` and ``efficiency_2na`` (pending, ``efficiency`` bench, every corner, extracted).
   * - T2
     - The first read slots are not settled in the whole readout (PBO recovers while slot 1 is read).
     - wrong in use
     - Shown in a frame run: PBO jumps 20 mV when EN falls and is still 5 mV high at slot 1's strobe. The level shifter's current now comes from a local mirror on IBIAS in each output stage, switched with DYRST and SEL, and PBO leaves the read path. The settling bench runs the whole chain and reads every slot at 1 and 2 MHz against the same read held 4 us.
     - ``settling`` (own rows ``read_error`` and ``slot_match``, stretch ``output_settling_stretch``), every corner; ``frame``.
   * - T3
     - VCOM rings after CLAMP falls, and the VCOM follower and the G park buffer have no stability row.
     - costs margin
     - Both loops have return-ratio benches. The follower's Miller capacitor returns to VCOM through a 120 kOhm rppd, which moves the Miller zero into the left half plane, and the follower keeps 57.6 deg or more in the CI of commit edb4143 (30.3 to 33.3 deg before, which was the ring). The park buffer keeps 91.0 deg or more. Crosstalk sweeps the step through the frame, rising and falling.
     - ``vcom_loop`` and ``park_loop``, every corner; ``crosstalk``; ``wake`` prints ``vcom_ring_mv``; ``overload`` prints INT's ringing.
   * - T4
     - ``g_wiring`` counted Gk alone, while the top joins GAk to it (22.4 fF on the joined node).
     - row measures less than it claims
     - The row counts the joined node. GA's cascode drains face each other with no track, and the loop devices' stripes meet only at their bus ends: 7.3 fF.
     - ``g_wiring`` row of ``signoff/core.toml``.
   * - T5
     - The wake band is 1% of the input node's voltage, 7 to 22% of the injection current.
     - row looser than a designer reads it
     - The wake bench also judges the slope of INT1 against a settled frame.
     - Own row ``wake_current`` (3.67 to 3.85 us, extracted).
   * - T6
     - A 10 mV AVDD step in the window moves a 130 nA channel by 1.8% FS at slow_cold.
     - wrong in use
     - Partly: with the loop gain at full scale (T7) slow_cold reads 0.099% FS, but VCOM follows AVDD over about 0.5 us with a 26% overshoot and IN has 16.4 fF to the substrate, so tt and fast_hot read 0.170 and 0.184% FS. Three recorded attempts in the design notes ("Supply step inside the window").
     - Own row ``supply_step`` (pending, ``supply`` bench; run of commit 2241725, extracted).
   * - T7
     - Full scale is not judged at slow_cold: 17.4 dB of loop gain at 130 nA, and linearity stops at 120 nA.
     - costs margin
     - Linearity is judged through 130 nA. G has room at full scale: a 32/0.5 injection device, 250 kOhm of rppd instead of 450 kOhm of rhigh, and mirror loads of 20/4 at a lower drain (review rows V1 to V11): 45.9 dB at slow_cold, margin 52.0 deg at fast_hot.
     - Own rows ``nonlinearity_fs`` and ``loop_gain_fs`` (both met, run of commit 2241725, extracted).
   * - T8
     - No sizing script.
     - part missing
     - ``scripts/size.py`` derives eleven main sizes from the specification's figures and gate sweeps of the kit's devices, each from the constraint that sets it, and compares them with the cells. Eight match. Ccds, Cc and the VCOM decoupling stay off (design notes, "Sizing script"), so the row is pending with those three named.
     - ``sizing`` bench, own row ``sizes_off`` at tt (pending); ``tests/test_size.py``.
   * - T9
     - Efficiency, linearity and crosstalk read H with no output stage on it.
     - minor
     - ``benches/common/frontend.inc`` holds the four output stages, SEL and DYRST low.
     - ``efficiency``, ``linearity``, ``crosstalk``.
   * - U1
     - Proposed tracking branch (replica into a diode to AVSS, 1 pF from G): at wake the diode node is dragged to 13 mV and recovers on the replica's current, so the 50 nA current is still 1% off at 7.5 us after EN at tt (5.4 us at ff, 1.08 V, 70 C).
     - blocks row
     - The branch became a replica at zero drain-source voltage to VCOM. That fixed the wake but still needed about 1 us to recharge its capacitor, which put 2% into the 50 and 75 nA frames and missed the model agreement. Not kept.
     - Schematic runs of ``wake`` and ``model``, recorded in the design notes.
   * - U2
     - The same branch ties G to AVSS through 1 pF, so supply_step rose to 0.28 to 0.47% FS.
     - blocks row
     - Without the branch, 0.03 to 0.04% FS. Not kept.
     - Schematic runs of ``supply``.
   * - U3
     - The replicas added 60 to 230 nA each to what VCOM must source; VCOM's resistance for a 1.3 uA overload rose from 1.63 to 6.72 kOhm at fast_hot.
     - costs margin
     - The zero-Vds replica draws no DC current. Not kept.
     - ``vcom_rout`` record on the schematic.
   * - U4
     - efficiency_2na still missed with the proposal (92.4% at slow_cold, 82.4% at fast_hot).
     - blocks row
     - Open (T1).
     - ``efficiency`` bench.
   * - U5
     - The 50 nA frame after a 1.3 uA frame read -0.17% FS at fast_hot against 0.00% before, with standby shortened to 4.5 us.
     - minor
     - Not kept; the record with the real standby was not run.
     - Not yet run.
   * - V1
     - Proposed room for G at full scale (injection device 40/0.5, 250 kOhm rppd, loads 30/4): the park replica still held five 8 um injection devices, so CLAMP parked G 73 mV below its 5 nA level at fast_hot and 47 mV below it at slow_cold.
     - blocks row
     - The park replica is five of the new injection devices (160/0.5 at 25 nA).
     - ``wake`` and ``efficiency``, every corner.
   * - V2
     - The wider injection device raised the dark charge (4.44 to 5.96 fC) and INT leakage (82 to 326 pA) at fast_hot, and eta2 fell from 61.4 to 54.8%.
     - costs margin
     - The device is 32/0.5 instead of 40/0.5. The dark charge and eta2 stay pending (T1).
     - ``efficiency`` and ``leakage``.
   * - V3
     - Loads of 30/4 raised the systematic offset at 5 nA from -0.78 to -1.34 mV at fast_hot.
     - costs margin
     - Loads of 20/4 with the VCN diode at 2.5/8: -1.01 mV. The offset stays above the -0.78 mV of the signed-off cells.
     - ``oppoint`` at 5 nA, ``efficiency`` (ioffset_pa).
   * - V4
     - supply_step reads 0.112% FS at fast_hot and still 0.101% FS at slow_cold; 40 dB of loop gain alone does not give 0.1% FS.
     - row missed
     - Open; the design notes ("Supply step inside the window") record three attempts.
     - ``supply`` (pending row).
   * - V5
     - The layout did not match the proposal, so every loop figure had no wiring on G.
     - blocks row
     - The core is redrawn (32/0.5 ng=8, 22 rppd segments of 22.14 um, mirror row of 10/4 slots); G and GA carry 9.8 fF against the schematic's 10 fF.
     - ``signoff run signoff/core.toml``; ``loop`` on the extracted core.
   * - V6
     - wake_current rose from 3.61 to 4.15 us at fast_hot.
     - costs margin
     - Followed V1.
     - ``wake``, every corner.
   * - V7
     - At 40 um and fast_hot the injection device carried about 4.5 nA with G at IN, so dark and 1 to 2 nA frames need G above IN, near the top of GA's swing.
     - costs margin
     - 32 um. Runs at 0 and 1 nA at fast_hot were not made.
     - Not yet run.
   * - V8
     - The load cascode keeps about 70 to 90 mV at 130 nA and slow_cold, near the edge of saturation.
     - minor
     - None; loop_gain_fs holds with its margin.
     - ``loop`` (dc130_db).
   * - V9
     - Overload neighbours at fast_hot rose from 0.027 to 0.156% FS (limit 0.5%).
     - minor
     - None; the cause was not traced.
     - ``overload``.
   * - V10
     - rppd adds little noise (input noise 20.5 against 20.9 fA/rtHz at tt).
     - minor
     - None.
     - ``noise``.
   * - V11
     - Device comments were stale.
     - minor
     - Rewritten with the new operating points.
     - Read.
   * - W1
     - The follower's damping, a resistor in series with the 8 pF decoupling, was taken out again because the planted Miller-capacitor fault then went uncaught.
     - wrong in use
     - The damping stays, as a 120 kOhm rppd in series with the Miller capacitor instead: in series with the decoupling it read 54.0 deg but raised the overload row to 0.429% FS at fast_hot, and 0.647% FS (a miss) at 50 kOhm. The planted fault now leaves the resistor out, and the follower's own margin row catches it. ``supply_step`` is still missed at tt and fast_hot with either damping (0.160 and 0.166% FS with the kept one).
     - ``vcom_follower_phase_margin`` and its planted fault; ``wake``; ``supply`` (pending).
   * - X1
     - The ``vcom_loop`` cut at XMf1's drain leaves the loop through the nulling resistor and the Miller capacitor closed, and read 65.8 deg at fast_hot where a cut through every path reads 57.9 deg.
     - minor
     - The bench cuts XMf2's gate, which every path passes.
     - ``vcom_loop``, every corner (57.9 deg at fast_hot).
   * - X2
     - The Miller zero is not near 1 MHz but at 1.35 to 1.9 MHz, because XMf2's 1/gm adds to the resistor. With one channel at 1.3 uA at fast_hot it returns to the right half plane near 14 MHz.
     - minor
     - None needed: that is twenty times the crossing, and the follower keeps 52 to 53 deg there. The device comment gives the range.
     - Scratch return ratios with channel 1 at 1.3 uA, fast_hot.
   * - X3
     - The old planted fault no longer applies to the cell with the resistor, and the documents still named it.
     - minor
     - Replaced by the resistor left out, caught by ``vcom_follower_phase_margin``; documents updated.
     - The fault's run in CI.
   * - Y1
     - The settling bench closed the ADC switch at 0.25 us of the slot as the plan's frame table says, while the sequencer closes it at the slot's start, during DYRST. Counted from the switch closing, the 2 MHz figure then read 315 ns at fast_hot.
     - minor
     - The bench follows the sequencer's timing and counts settling from SEL rising.
     - ``settling``, every corner.
   * - Y2
     - The settling bench drove the phase nodes from sources through 1 kOhm, so the ``phases`` buffers' real edges and the skew between DYRSTA and SELAk never reached the rows.
     - minor
     - The bench drives the top cell's logic pins, so the ``phases`` cell is simulated as transistors.
     - ``settling``, every corner.
   * - Y3
     - Two new device comments were wrong (P does move at DYRST; PBO moves 7 mV between standby and EN).
     - minor
     - Reworded.
     - Read.
   * - Y4
     - ``slot_match`` runs without mismatch. From the kit's mismatch figures two channels' read paths differ by about 0.93 mV (0.7% FS) with the local mirrors, against 0.6 mV before.
     - minor
     - No circuit change: the row holds the systematic spread, and an ambient-subtracted reading removes a channel's offset. The datasheet states the random part as an estimate.
     - Arithmetic from the kit's mismatch coefficients; not run.
   * - Z1
     - The datasheet gave no timing for the first frame or the photocurrent, no scope for power, and no node for nonlinearity and crosstalk, which are read at H.
     - minor
     - Stated in the datasheet and README.
     - Read; no run.
