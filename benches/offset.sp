* offset: detector bias offset at 50 nA, loop at rest
.param iph1=50n gsh1=0.2u settled=0 rsthold=1
.param iph2=50n iph3=50n iph4=50n step2=0 tstep=6u t0=1u

.include $ROOT/benches/common/phases.inc
.include $ROOT/benches/common/detectors.inc
.include $ROOT/benches/common/frontend.inc

* The settled operating point with CLAMP low does not always converge in a
* mismatch sample, so the loop is woken from standby and read once at rest.
.options reltol=1e-4 abstol=1e-14 vntol=1e-9 method=gear
.control
set num_threads=1
save v(in1) v(in2) v(vcom) v(g1)
tran 10n 12u
meas tran vin1 find v(in1) at=12u
meas tran vin2 find v(in2) at=12u
meas tran vcm find v(vcom) at=12u
meas tran vin1e find v(in1) at=11u
let vos = 1000*(vin1 - vcm)
let vos2 = 1000*(vin2 - vcm)
let drift = 1e6*(vin1 - vin1e)
echo "vos_mv = $&vos"
echo "vos2_mv = $&vos2"
echo "drift_uv_per_us = $&drift"
.endc
.end
