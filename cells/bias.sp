* bias: IBIAS mirrors, tail and cascode biases, antiblooming level
.subckt bias AVDD AVSS IBIAS ENA ENN PBO VBPT VCN VATB

* IBIAS reference, always on
XMnb IBIAS IBIAS AVSS AVSS sg13_lv_nmos w=2u l=4u $ 1 uA diode, long L for matching

* PMOS reference, a quarter of it always on
* In standby PBO feeds only the clamp levels, so three quarters of its diode
* and current are switched off with EN. The current density stays, so PBO
* moves by only about 7 mV between standby and EN.
XMnboa1 PBO IBIAS NBOA1 AVSS sg13_lv_nmos w=2u l=8u $ three in series: a third of XMnbo, 0.2 uA
XMnboa2 NBOA1 IBIAS NBOA2 AVSS sg13_lv_nmos w=2u l=8u $ series
XMnboa3 NBOA2 IBIAS AVSS AVSS sg13_lv_nmos w=2u l=8u $ series
XMpboa1 PBOA1 PBO AVDD AVDD sg13_lv_pmos w=2u l=4u $ three in series: a third of XMpbo
XMpboa2 PBOA2 PBO PBOA1 AVDD sg13_lv_pmos w=2u l=4u $ series
XMpboa3 PBO PBO PBOA2 AVDD sg13_lv_pmos w=2u l=4u $ series
XMnbo NBOE IBIAS AVSS AVSS sg13_lv_nmos w=2u l=8u $ 0.66 uA more with EN, same finger width as the IBIAS diode
XMnboen PBO ENA NBOE AVSS sg13_lv_nmos w=2u l=0.13u $ EN switch
XMpbo PBOE PBO AVDD AVDD sg13_lv_pmos w=2u l=4u $ diode part with EN
XMpboen PBO ENN PBOE AVDD sg13_lv_pmos w=2u l=0.13u $ EN switch

* tail bias, active only with EN
XMntl VBPTN IBIAS AVSS AVSS sg13_lv_nmos w=8u l=4u ng=4 $ 4 uA in 2 um fingers like the diode: tail gates down within 0.2 us
XMnten VBPT ENA VBPTN AVSS sg13_lv_nmos w=2u l=0.13u $ EN switch
XMptl VBPT VBPT AVDD AVDD sg13_lv_pmos w=16u l=1u ng=4 $ 4 uA diode, two thirds of a 6 uA tail unit
XMpoff VBPT ENA AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ tails off in standby

* mirror cascode bias
XMpcn VCNP PBO AVDD AVDD sg13_lv_pmos w=8u l=4u ng=4 $ 2 uA in 2 um fingers: VCN settles within 0.3 us of EN
XMpcnen VCN ENN VCNP AVDD sg13_lv_pmos w=2u l=0.13u $ EN switch
XMncn VCN VCN AVSS AVSS sg13_lv_nmos w=2.5u l=8u $ load drains at 0.13 V (slow_cold) to 0.19 V (fast_hot): room for G at 130 nA, loads still saturated
XMncnoff VCN ENN AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ cascodes off in standby

* antiblooming level, active only with EN
XMpab ABT PBO AVDD AVDD sg13_lv_pmos w=4u l=4u ng=2 $ twice PBO in 2 um fingers, 1.3 uA
XMpaben VATB ENN ABT AVDD sg13_lv_pmos w=2u l=0.13u $ EN switch
XRab VATB AVSS AVSS rppd w=0.5u l=370u $ 190 kOhm: VATB 0.25 V at tt, 0.22 V at fast_hot, where INT reaches 0.19 V at full scale

.ends bias
