* outstage: dynamic-discharge output stage of one channel
.subckt outstage AVDD AVSS H SEL SELN DYRSTA PBO NBO OUT

* read current, mirrored from NBO
* The PBO and SELN pins are no longer used inside; they stay so that the top
* and the bench includes keep one port list.
* PBO carries the EN-switched sources and recovers for about 1 us after EN
* falls, so the level shifter takes its current from NBO, as the sink does.
* A move of NBO then shifts the shifter's Vsg and the follower's Vgs alike.
xmnt1 P NBO T1 AVSS sg13_lv_nmos w=0.15u l=10u $ 13 nA always, four in series
xmnt2 T1 NBO T2 AVSS sg13_lv_nmos w=0.15u l=10u $ series
xmnt3 T2 NBO T3 AVSS sg13_lv_nmos w=0.15u l=10u $ series
xmnt4 T3 NBO AVSS AVSS sg13_lv_nmos w=0.15u l=10u $ series
xmnb PB NBO AVSS AVSS sg13_lv_nmos w=2u l=8u $ 0.66 uA for the read, as the copy into the PBO diode
xmnbd P DYRSTA PB AVSS sg13_lv_nmos w=0.5u l=0.13u $ on from DYRST, so P has settled when SEL rises
xmnbs P SEL PB AVSS sg13_lv_nmos w=0.5u l=0.13u $ and through SEL
xmpd P P AVDD AVDD sg13_lv_pmos w=2u l=4u $ diode, as the PBO diode

* level shifter and its source
* The source has no switch of its own. Its gate P moves by about 0.2 V when
* DYRST turns the read current on, but between reads it carries the always-on
* part and keeps B one Vsg above H, so the charge on H at the read follows
* from the charge at the sample.
xmpsrc B P AVDD AVDD sg13_lv_pmos w=2u l=4u $ copy of the diode
xmpls AVSS H B B sg13_lv_pmos w=4u l=0.5u $ well on B; weak inversion at 0.5 uA, Vsg 0.27 to 0.41 V

* follower
* It sits in an isolation box (nBuLay under its p-well, NWell ring on AVDD).
* The kit's isolbox model drives the operating point to a false solution, so
* the well junction to the ring is carried as a wire load instead.
xmnf AVDD B OUT OUT sg13_lv_nmos w=10u l=0.5u ng=2 $ bulk on OUT for a gain of 0.97; weak inversion at the sink current
xcwell OUT AVDD cparasitic c=35f

* sink under OUT
xmnsel OUT SEL K AVSS sg13_lv_nmos w=1u l=0.13u $ SEL switch
xmnsink K NBO AVSS AVSS sg13_lv_nmos w=4u l=4u ng=2 $ two NBO diodes, 2 uA: 1 uA left a 257 ns read at fast_hot
xmnkeep1 OUT NBO KP1 AVSS sg13_lv_nmos w=0.15u l=10u $ 12 nA keeper: OUT defined between reads, four in series
xmnkeep2 KP1 NBO KP2 AVSS sg13_lv_nmos w=0.15u l=10u $ series
xmnkeep3 KP2 NBO KP3 AVSS sg13_lv_nmos w=0.15u l=10u $ series
xmnkeep4 KP3 NBO AVSS AVSS sg13_lv_nmos w=0.15u l=10u $ series

* discharge
xmndo OUT DYRSTA AVSS AVSS sg13_lv_nmos w=1u l=0.13u $ empties OUT and the 1 pF ADC capacitor in 10 ns
xmndb B DYRSTA AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ shifter output low before the read
.ends outstage
