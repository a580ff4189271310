* oppoint: front-end operating point at rest, 5 nA, for the datasheet table
.param iph1=5n gsh1=0.2u settled=0 rsthold=1
.param iph2=5n iph3=5n iph4=5n step2=0 tstep=6u t0=1u

.include $ROOT/benches/common/phases.inc
.include $ROOT/benches/common/detectors.inc
.include $ROOT/benches/common/frontend.inc

.options reltol=1e-5 abstol=1e-14 vntol=1e-9 method=gear
.control
set num_threads=1
save v(vcom) v(in1) v(xcore.cs) v(xcore.cg) v(g1) v(xcore.xch1.nd) v(xcore.xch1.m) v(xcore.xref.mr)
+ v(vcn) v(vcp) v(xcore.xch1.si) v(xcore.xch1.d) v(vbpt) v(gpark)
tran 10n 12u 0 50n
meas tran vcom_v find v(vcom) at=12u
meas tran cs_v find v(xcore.cs) at=12u
meas tran cg_v find v(xcore.cg) at=12u
meas tran g1_v find v(g1) at=12u
meas tran nd1_v find v(xcore.xch1.nd) at=12u
meas tran m1_v find v(xcore.xch1.m) at=12u
meas tran mr_v find v(xcore.xref.mr) at=12u
meas tran vcn_v find v(vcn) at=12u
meas tran vcp_v find v(vcp) at=12u
meas tran si1_v find v(xcore.xch1.si) at=12u
meas tran d1_v find v(xcore.xch1.d) at=12u
meas tran vbpt_v find v(vbpt) at=12u
meas tran vin1 find v(in1) at=12u
let vos_mv = 1000*(vin1 - vcom_v)
print vos_mv
.endc
.end
