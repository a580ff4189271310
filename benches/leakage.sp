* leakage: INT1 drift with channel 1's injection device held off through G1
.param iph1=0 gsh1=0.2u settled=1 rsthold=0
.param iph2=0 iph3=0 iph4=0 step2=0 tstep=6u t0=15u

.include $ROOT/benches/common/phases.inc

.include $ROOT/benches/common/detectors.inc

* readout, channel 1's loop broken between GA1 and G1
.include $ROOT/cells/sbdi_core.sp
vdd avdd 0 {vdd}
ibias avdd ibias 1u
xbias avdd 0 ibias ena enn pbo vbpt vcn vatb bias
xvcom avdd 0 ibias pbo ena enn clampn vcom vclp1 vclp2 vclp3 vclp4 gpark vcp vcom
xcore avdd 0 in1 in2 in3 in4 vcom vclp1 vclp2 vclp3 vclp4 gpark vcn vcp vbpt vatb
+ ga1 g2 g3 g4 g1 g2 g3 g4 int1 int2 int3 int4 clampa clampn rsta enn sbdi_core
xcds1 avdd 0 int1 cdsa cdsn sha shn pbo enn h1 cds
xcds2 avdd 0 int2 cdsa cdsn sha shn pbo enn h2 cds
xcds3 avdd 0 int3 cdsa cdsn sha shn pbo enn h3 cds
xcds4 avdd 0 int4 cdsa cdsn sha shn pbo enn h4 cds

* G1 pulled to AVDD through 1 MOhm, weak against the park switch while CLAMP is
* high. The frame is a settled one, so G1 has been high for 19 us when CDS
* falls: the drain node between the injection device and its cascode empties
* into INT with a current that decays as 1/t, and over the first few us after
* G1 rises that tail is tens of pA.
vgoff goff 0 {vdd}
rgoff goff g1 1meg

* copy of Cint, ramped at 1 V/us over INT's range before EN rises
vcref cref 0 pwl(0 0 0.2u 0 0.4u 0.2)
xcref cref crefs cap_cmim w=36.5u l=36.5u
vcrefs crefs 0 0

.options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
set num_threads=1
save v(int1) v(g1) v(in1) v(cdsa) v(sha) i(vcrefs)
tran 5n 23.2u 0 20n

* integration window, CDS falling to SH falling
let half = vecmax(v(cdsa))/2
meas tran t_cds_fall when v(cdsa)=$&half fall=1
meas tran t_sh_fall when v(sha)=$&half fall=1
meas tran int_start find v(int1) at=$&t_cds_fall
meas tran int_end find v(int1) at=$&t_sh_fall
let t_mid = (t_cds_fall + t_sh_fall)/2
meas tran int_mid find v(int1) at=$&t_mid
meas tran g1_low min v(g1) from=$&t_cds_fall to=$&t_sh_fall
meas tran in1_high max v(in1) from=$&t_cds_fall to=$&t_sh_fall
meas tran i_cref avg i(vcrefs) from=0.25u to=0.35u

* drift as a current into INT, positive where it adds to the photocurrent
let tint = t_sh_fall - t_cds_fall
let leak = 1e12*(i_cref/1e6)*(int_end - int_start)/tint
let leak_late = 1e12*(i_cref/1e6)*(int_end - int_mid)/(t_sh_fall - t_mid)
let drift = 1e6*(int_end - int_start)
let vsg_off = 1000*(in1_high - g1_low)
echo "leak_pa = $&leak"
echo "leak_late_pa = $&leak_late"
echo "drift_uv = $&drift"
echo "vsg_off_mv = $&vsg_off"
.endc
.end
