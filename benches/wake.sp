* wake: enable to settled input node and injection gate at 50 nA
.param iph1=50n gsh1=0.2u settled=0 rsthold=1
.param iph2=50n iph3=50n iph4=50n step2=0 tstep=6u t0=1u

.include $ROOT/benches/common/phases.inc
.include $ROOT/benches/common/detectors.inc
.include $ROOT/benches/common/frontend.inc

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear
.control
set num_threads=1

* from standby: EN rises at t0, CLAMP falls at t0 + 1.5 us; the values at
* 15 us, 14 us after EN, are taken as settled
save v(in1) v(g1) v(vcom)
tran 5n 15u 0 20n
let in1 = v(in1)
let g1 = v(g1)
meas tran in1_end find v(in1) at=15u
meas tran g1_end find v(g1) at=15u
set wr_singlescale
set wr_vecnames
* vcom is for the datasheet curve only
wrdata wake.txt in1 g1 v(vcom)
echo "in1_final_v = $&in1_end"
echo "g1_final_v = $&g1_end"
echo "en_rise_us = 1"
echo "wake_end_us = 14"
.endc
.end
