* vcom: detector common, clamp levels and G park level
.subckt vcom AVDD AVSS IBIAS PBO ENA ENN CLAMPN VCOM VCLP1 VCLP2 VCLP3 VCLP4 GPARK VCP

* replica of the input device: VR sits a fixed drop below AVDD
XMvs VTS ENN AVDD AVDD sg13_lv_pmos w=4u l=0.13u $ EN switch for the replica
XRtop VTS VT AVSS rppd w=0.5u l=211u $ 110 kOhm: 0.14 V of tail headroom at 1.25 uA, rppd for its tight corners
XMvd VT VR VR VT sg13_lv_pmos w=28u l=1u ng=4 $ the old follower density at 1.25 uA: Vsg near the input device
XMq VR VQ VQ VR sg13_lv_pmos w=32u l=1u ng=4 $ twin of the follower input at twice its current: VQ one Vsg under VR
XMqs VQ IBIAS VQS AVSS sg13_lv_nmos w=4u l=8u ng=2 $ 1 uA, two of the follower bias device
XMqsen VQS ENA AVSS AVSS sg13_lv_nmos w=2u l=0.13u $ EN switch
XRtops AVDD VTT AVSS rhigh w=0.5u l=200u $ standby stack at 0.25 uA: VCOM within 0.13 V of its active level at every corner
XMvds VTT VCOM VCOM VTT sg13_lv_pmos w=8u l=1u $ standby stack keeps VCOM at its active level
XMvkeep VT AVSS VTT VTT sg13_lv_pmos w=0.15u l=10u $ weak keeper: VT sits at its active level in standby, no kick at wake
XCdec VCOM AVSS cap_cmim w=73u l=73u $ 8 pF: an overloaded channel starts 52 mV above VCOM, and as its loop empties IN the detector's charge comes out of Cdec, so VCOM moves by 10 pF x 52 mV / Cdec, 65 mV
XMsb VCOM IBIAS VSB AVSS sg13_lv_nmos w=1.5u l=8u $ 0.5 uA standby sink, of which the clamp levels return 0.2 uA
XMsben VSB ENN AVSS AVSS sg13_lv_nmos w=1u l=0.13u $ standby only: with EN the shunt sinks what the loads leave

* flipped follower, active with EN: VCOM = VQ + Vsg of XMf1 at a fixed current
XMsrc VSRC PBO AVDD AVDD sg13_lv_pmos w=10u l=4u ng=5 $ 3.3 uA in 2 um fingers: bias, VCP and a 1.3 uA overload with room to spare
XMsrcen VCOM ENN VSRC AVDD sg13_lv_pmos w=4u l=0.13u $ EN switch
XMf1 XF1 VQ VCOM VCOM sg13_lv_pmos w=16u l=1u ng=2 $ follower input, 0.5 uA, long for the gain at XF
XMf1en XF ENA XF1 AVSS sg13_lv_nmos w=2u l=0.13u $ EN switch: no current out of VCOM in standby
XMfb XF IBIAS AVSS AVSS sg13_lv_nmos w=2u l=8u $ 0.5 uA, fixes the follower input current
XMfoff XF ENN AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ sink off in standby
XMf2 VCOM XF AVSS AVSS sg13_lv_nmos w=1u l=1u $ shunt sink, narrow so XF stays high enough to keep XMfb saturated at fast_hot
XCm XF XM cap_cmim w=32u l=32u $ 1.5 pF Miller capacitor: without it VCOM rang by 3.5 mV at fast_hot
XRm XM VCOM AVSS rppd w=0.5u l=228u $ 120 kOhm, above XMf2's 1/gm of 37 to 46 kOhm: the Miller zero moves into the left half plane at 1.35 to 1.9 MHz; rppd for its tight corners

* input cascode gate 0.14 V below VCOM
XRcp VCOM VCP AVSS rhigh w=0.5u l=47u $ 140 kOhm at 1 uA
XMcps VCPS IBIAS AVSS AVSS sg13_lv_nmos w=2u l=4u $ 1 uA
XMcpen VCP ENA VCPS AVSS sg13_lv_nmos w=1u l=0.13u $ EN switch

* clamp levels a few mV above VCOM, one a channel: a shared level moved with
* one channel's photocurrent and started every neighbour's loop off balance
XMpc1 VCLP1 PBO AVDD AVDD sg13_lv_pmos w=0.5u l=10u $ 50 nA: a quarter of the old shared source (2u/10u) at its length
XRc1 VCLP1 VCOM AVSS rppd w=0.5u l=76u $ 40 kOhm: 2 mV above VCOM, plus 40 kOhm times this channel's photocurrent in its clamps
XMpc2 VCLP2 PBO AVDD AVDD sg13_lv_pmos w=0.5u l=10u $ 50 nA: a quarter of the old shared source (2u/10u) at its length
XRc2 VCLP2 VCOM AVSS rppd w=0.5u l=76u $ 40 kOhm: 2 mV above VCOM, plus 40 kOhm times this channel's photocurrent in its clamps
XMpc3 VCLP3 PBO AVDD AVDD sg13_lv_pmos w=0.5u l=10u $ 50 nA: a quarter of the old shared source (2u/10u) at its length
XRc3 VCLP3 VCOM AVSS rppd w=0.5u l=76u $ 40 kOhm: 2 mV above VCOM, plus 40 kOhm times this channel's photocurrent in its clamps
XMpc4 VCLP4 PBO AVDD AVDD sg13_lv_pmos w=0.5u l=10u $ 50 nA: a quarter of the old shared source (2u/10u) at its length
XRc4 VCLP4 VCOM AVSS rppd w=0.5u l=76u $ 40 kOhm: 2 mV above VCOM, plus 40 kOhm times this channel's photocurrent in its clamps

* G park level: injection device at 5 nA
XMgr GREF GREF VCOM VCOM sg13_lv_pmos w=160u l=0.5u ng=40 $ five injection devices (32 um) at 25 nA: G parks at its 5 nA level
XMgs1 GREF IBIAS GS1 AVSS sg13_lv_nmos w=0.5u l=8u $ 25 nA sink, five in series
XMgs2 GS1 IBIAS GS2 AVSS sg13_lv_nmos w=0.5u l=8u $ series
XMgs3 GS2 IBIAS GS3 AVSS sg13_lv_nmos w=0.5u l=8u $ series
XMgs4 GS3 IBIAS GS4 AVSS sg13_lv_nmos w=0.5u l=8u $ series
XMgs5 GS4 IBIAS AVSS AVSS sg13_lv_nmos w=0.5u l=8u $ series
XMgsw GPARK ENN GREF AVSS sg13_lv_nmos w=0.5u l=0.13u $ standby: G held by the replica alone

* park buffer, on while EN and CLAMP are both high
XMbt1 BT1 PBO AVDD AVDD sg13_lv_pmos w=48u l=4u ng=24 $ 12 uA in 2 um fingers: sources the channels' pull-down while IN is clamped
XMbt2 BT2 ENN BT1 AVDD sg13_lv_pmos w=4u l=0.13u $ EN switch
XMbt3 BTAIL CLAMPN BT2 AVDD sg13_lv_pmos w=4u l=0.13u $ CLAMP switch
XMbi1 BD GREF BTAIL BTAIL sg13_lv_pmos w=20u l=1u ng=2 $ non-inverting input
XMbi2 GPARK GPARK BTAIL BTAIL sg13_lv_pmos w=20u l=1u ng=2 $ inverting input, unity feedback
XMbl1 BD BD AVSS AVSS sg13_lv_nmos w=10u l=2u $ mirror diode
XMbl2 GPARK BD AVSS AVSS sg13_lv_nmos w=10u l=2u $ mirror output
XCvcom VCOM AVSS cparasitic c=50f
.ends vcom
