* frontend: one SBDI channel, detector node to integrator
.subckt frontend AVDD AVSS IN VCOM VCLP GPARK CS CG VCN VCP VBPT VATB GA G INT CLAMPA CLAMPN RSTA

* input half
XMin ND IN CS CS sg13_lv_pmos w=160u l=1u ng=16 $ weak inversion at 6 uA, 160 um2 for offset and flicker
XMcp GA VCP ND ND sg13_lv_pmos w=80u l=0.5u ng=8 $ cascode: drain of the input device at the same level as in the reference
XMtl CS VBPT AVDD AVDD sg13_lv_pmos w=24u l=1u ng=4 $ 6 uA unit, same as the reference tails
XMld M CG AVSS AVSS sg13_lv_nmos w=20u l=4u ng=4 $ one reference unit, wide so that it stays saturated at a 0.13 V drain
XMlc GA VCN M AVSS sg13_lv_nmos w=20u l=2u ng=4 $ cascode: the lv NMOS Early voltage is near 2 V, so A needs it

* injection and cascode
XRdeg IN SI AVSS rppd w=0.5u l=21.44u b=21 $ 250 kOhm in one device of 22 legs (segments in series lost the operating point): gm at 130 nA down by about 2 for loop margin; rppd holds its value over temperature, so full scale drops 32 to 35 mV (rhigh dropped 84 mV at slow_cold)
XMbyp SI SI IN IN sg13_lv_pmos w=8u l=0.5u ng=2 $ degeneration bypass: a few nA at the 35 mV of full scale, carries most of 1.3 uA
XMinj D G SI IN sg13_lv_pmos w=32u l=0.5u ng=8 $ weak inversion 5 to 130 nA, wide for G room: 0.20 V at 130 nA and slow_cold; wider leaks more into INT at 70 C; well on IN so its capacitance does not bypass the degeneration
XMcas INT AVSS D D sg13_lv_pmos w=4u l=0.5u $ gate at AVSS: most INT headroom, well on its source
XCc G IN cap_cmim w=11u l=11u $ 0.18 pF: 52.0 deg at 130 nA at fast_hot, 51.3 deg at ff, 1.08 V, 70 C (extracted); a larger Cc adds to the dark frame's creep

* antiblooming comparator and sink
XMat CT VBPT AVDD AVDD sg13_lv_pmos w=0.5u l=4u $ about 30 nA from the tail bias, off with EN
XMai CA INT CT CT sg13_lv_pmos w=2u l=2u $ 4 um2 pair: a few mV of offset against the 25 mV below VATB at full scale
XMar CB VATB CT CT sg13_lv_pmos w=2u l=2u $ reference side
XMad CA CA AVSS AVSS sg13_lv_nmos w=1u l=2u $ mirror diode
XMam CB CA AVSS AVSS sg13_lv_nmos w=1u l=2u $ mirror output: CB sits near AVSS until INT passes VATB
XMsk INT CB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ narrow: leaks 0.2 nA at Vgs 0 and 70 C, a CB near AVDD sinks tens of uA

* integrator and reset
XCint INT AVSS cap_cmim w=36.5u l=36.5u $ 2 pF
XMrst INT RSTA AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum L leaks least here (halo), 0.1 nA at fast_hot and 0.1 V

* standby clamps
XMcln IN CLAMPA VCLP AVSS sg13_lv_nmos w=2u l=0.13u $ wide: photocurrent through the clamp drops under 1 mV
XMclp IN CLAMPN VCLP AVDD sg13_lv_pmos w=4u l=0.13u $ passes near 0.55 V at slow_cold
XMpg G CLAMPA GPARK AVSS sg13_lv_nmos w=1u l=0.13u $ carries the park buffer current, about 2 kOhm

.ends frontend
