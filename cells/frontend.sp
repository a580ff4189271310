* frontend: one SBDI channel, detector node to integrator
.subckt frontend AVDD AVSS IN VCOM VCLP GPARK CS CG VCN VCP VBPT VATB GA G INT CLAMPA CLAMPN RSTA

* input half
XMin ND IN CS CS sg13_lv_pmos w=160u l=1u ng=16 $ weak inversion at 6 uA, 160 um2 for offset and flicker
XMcp GA VCP ND ND sg13_lv_pmos w=80u l=0.5u ng=8 $ cascode: drain of the input device at the same level as in the reference
XMtl CS VBPT AVDD AVDD sg13_lv_pmos w=24u l=1u ng=4 $ 6 uA unit, same as the reference tails
XMld M CG AVSS AVSS sg13_lv_nmos w=10u l=4u ng=2 $ one reference unit
XMlc GA VCN M AVSS sg13_lv_nmos w=20u l=2u ng=4 $ cascode: the lv NMOS Early voltage is near 2 V, so A needs it

* injection and cascode
XMinj D G IN VCOM sg13_lv_pmos w=8u l=0.5u ng=2 $ weak inversion 2 to 130 nA; well on VCOM, so its gate-to-well charge does not pass through IN
XMcas INT AVSS D D sg13_lv_pmos w=4u l=0.5u $ gate at AVSS: most INT headroom, well on its source

* compensation, returned to VCOM
XCm IN G cap_cmim w=3.16u l=3.16u $ 15 fF: damps the loop at 2 and 5 nA; every mV that G moves in the window costs 15 aC
XCz G CZ cap_cmim w=9u l=9u $ 0.12 pF: G to VCOM, so G moves on the amplifier's own current
XRz CZ VCOM AVSS rhigh w=0.5u l=300u $ 900 kOhm: zero near 1.5 MHz, under the 5 nA crossing
XCza G ZA cap_cmim w=25.8u l=25.8u $ 1 pF: puts the tracking branch's zero below the 130 nA crossing
XMt ZA G VCOM VCOM sg13_lv_pmos w=8u l=0.5u ng=2 $ injection replica at zero Vds: conductance Iph/Ut, so G's load grows with the photocurrent; no DC current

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
