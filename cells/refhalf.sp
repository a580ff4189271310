* refhalf: shared reference half of the SBDI amplifier
.subckt refhalf AVDD AVSS VCOM CS CG VCN VCP VBPT ENN

* reference input, four channel units
XMin1 NDR VCOM CS CS sg13_lv_pmos w=160u l=1u ng=16 $ unit: Vsg 0.39 V at 6 uA, slow_cold
XMin2 NDR VCOM CS CS sg13_lv_pmos w=160u l=1u ng=16 $ unit
XMin3 NDR VCOM CS CS sg13_lv_pmos w=160u l=1u ng=16 $ unit
XMin4 NDR VCOM CS CS sg13_lv_pmos w=160u l=1u ng=16 $ unit

* input cascodes, four channel units
XMcp1 CG VCP NDR NDR sg13_lv_pmos w=80u l=0.5u ng=8 $ unit: input drains 0.13 V below CS, as in the channels
XMcp2 CG VCP NDR NDR sg13_lv_pmos w=80u l=0.5u ng=8 $ unit
XMcp3 CG VCP NDR NDR sg13_lv_pmos w=80u l=0.5u ng=8 $ unit
XMcp4 CG VCP NDR NDR sg13_lv_pmos w=80u l=0.5u ng=8 $ unit

* reference tail, four channel units
XMtl1 CS VBPT AVDD AVDD sg13_lv_pmos w=24u l=1u ng=4 $ 6 uA unit, saturated at 0.12 V, small gate for a fast wake
XMtl2 CS VBPT AVDD AVDD sg13_lv_pmos w=24u l=1u ng=4 $ unit
XMtl3 CS VBPT AVDD AVDD sg13_lv_pmos w=24u l=1u ng=4 $ unit
XMtl4 CS VBPT AVDD AVDD sg13_lv_pmos w=24u l=1u ng=4 $ unit

* wide-swing mirror diode, four channel units
XMd1 MR CG AVSS AVSS sg13_lv_nmos w=20u l=4u ng=4 $ unit: Vgs 0.27 V at 6 uA (tt), 0.21 V at fast_hot, above the cascode drain
XMd2 MR CG AVSS AVSS sg13_lv_nmos w=20u l=4u ng=4 $ unit
XMd3 MR CG AVSS AVSS sg13_lv_nmos w=20u l=4u ng=4 $ unit
XMd4 MR CG AVSS AVSS sg13_lv_nmos w=20u l=4u ng=4 $ unit
XMc1 CG VCN MR AVSS sg13_lv_nmos w=20u l=2u ng=4 $ unit: holds MR at the level of the channel load drains
XMc2 CG VCN MR AVSS sg13_lv_nmos w=20u l=2u ng=4 $ unit
XMc3 CG VCN MR AVSS sg13_lv_nmos w=20u l=2u ng=4 $ unit
XMc4 CG VCN MR AVSS sg13_lv_nmos w=20u l=2u ng=4 $ unit

* standby parking
XMpcs CS ENN VCOM AVSS sg13_lv_nmos w=1u l=0.13u $ CS to VCOM: every input PMOS off
XMpcg CG ENN AVSS AVSS sg13_lv_nmos w=1u l=0.13u $ CG to AVSS: mirror loads off

.ends refhalf
