* efficiency: injection efficiency at 5 nA after wake
.param iph1=5n gsh1=0.2u settled=0 rsthold=0
.param iph2=0 iph3=0 iph4=0 step2=0 tstep=6u t0=1u

.include $ROOT/benches/common/phases.inc

.include $ROOT/benches/common/detectors.inc

* readout
.include $ROOT/benches/common/frontend.inc

.options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
set num_threads=1
save v(h1) v(g1)

* spec frame: after wake, 5 nA, shunt
tran 5n 9.2u 0 20n
meas tran v1 find v(h1) at=8.7u
set v1_s = "$&v1"
meas tran g1wake find v(g1) at=6.125u
set g1wake_s = "$&g1wake"
meas tran g1end find v(g1) at=8.6u
set g1end_s = "$&g1end"

* zero-charge frame: RST held
alterparam rsthold=1
reset
tran 5n 9.2u 0 20n
meas tran vz find v(h1) at=8.7u
set vz_s = "$&vz"

* settled frames without the shunt, the loop 14.7 us at rest before RST falls
alterparam rsthold=0
alterparam settled=1
alterparam t0=15u
alterparam gsh1=0
reset
tran 5n 23.2u 0 20n
meas tran v5 find v(h1) at=22.7u
set v5_s = "$&v5"
alterparam iph1=10n
reset
tran 5n 23.2u 0 20n
meas tran v10 find v(h1) at=22.7u
set v10_s = "$&v10"

let eta = 100*($v1_s - $vz_s)/($v10_s - $v5_s)
let gdist = 1000*($g1wake_s - $g1end_s)
echo "eta_pct = $&eta"
echo "g_dist_mv = $&gdist"
echo "v1_v = $v1_s"
echo "vz_v = $vz_s"
echo "v5_v = $v5_s"
echo "v10_v = $v10_s"
.endc
.end
