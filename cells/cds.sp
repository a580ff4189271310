* cds: clamp-and-sample CDS stage of one channel
.subckt cds AVDD AVSS INT CDSA CDSN SHA SHN PBO ENN H

* series capacitor and plate loads
xccds X INT cap_cmim w=51.64u l=51.64u $ 4 pF, large against the 80 fF on X and H; top plate on X
xcplate INT AVSS cparasitic c=15f
xcx X AVSS cparasitic c=5f
xch H AVSS cparasitic c=3f

* own clamp level
* The clamp carries two thirds of the photocurrent between RST and CDS falling,
* and a VCL shared by the channels would pass it on to the others.
xmpvcl VCLS PBO AVDD AVDD sg13_lv_pmos w=4u l=4u ng=2 $ 1 uA, two PBO diodes in 2 um fingers
xmpvclen VCL ENN VCLS AVDD sg13_lv_pmos w=1u l=0.13u $ EN switch
xmnvcl VCL VCL AVSS AVSS sg13_lv_nmos w=8u l=4u ng=2 $ diode: 0.24 V at tt, 0.18 to 0.29 V over corners
xmnvcloff VCL ENN AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ standby: VCL, X and H held at AVSS instead of floating

* clamp of X to VCL
xmclampn X CDSA VCL AVSS sg13_lv_nmos w=0.3u l=0.13u $ X settles in about 14 ns, 0.04 mV injection
xmclampp X CDSN VCL AVDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS

* sample switch and hold
* No dummy switches: their gate leakage moved H by up to 0.35 mV/us at fast_hot.
xmshn H SHA X AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum: about 0.5 mV of injection into H
xmshp H SHN X AVDD sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS width, so both edges feed through about equally
xchold H AVSS cap_cmim w=6.83u l=6.83u $ 70 fF: the shifter's gate leaks 2 pA into H while read at fast_hot, 0.025 mV/us
.ends cds
