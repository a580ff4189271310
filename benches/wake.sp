* wake: enable to settled input node, injection gate and injection current at 50 nA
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
meas tran vcom_end find v(vcom) at=15u
set wr_singlescale
set wr_vecnames
wrdata wake.txt in1 g1 v(vcom)
echo "in1_final_v = $&in1_end"
echo "g1_final_v = $&g1_end"
echo "vcom_final_v = $&vcom_end"
echo "en_rise_us = 1"
echo "clamp_fall_us = 2.5"
echo "wake_end_us = 14"

* injection current as the slope of INT1
* RST falls with CLAMP and CDS 125 ns later, so INT1 carries its window load
* from the moment the loop takes over. Until then G is parked near its 5 nA
* level, and an earlier release would spend INT's range and let X follow VCL
* while VCL wakes. SH falls at 7.625 us after EN, so the judged stretch ends
* at 7.5 us after EN, with INT1 near 0.15 V at 50 nA.
alterparam rsthold=0
alterparam tearly=3.5u
reset
save v(int1) v(rsta)
tran 5n 8.6u 0 20n
wrdata wake_current.txt v(int1) v(rsta)

* settled reference: the same phases 16.2 us after CLAMP falls
alterparam settled=1
alterparam t0=15u
reset
tran 5n 22.6u 0 20n
wrdata wake_settled.txt v(int1) v(rsta)
echo "current_end_us = 8.5"
.endc
.end
