Supply ramp: AVDD from 0 in 10 us with EN low, then standby

.include $ROOT/cells/sbdi_core.sp
.include $ROOT/cells/ambientreadout.sp

.param iph=130n t_ramp=10u

* supplies and bias
* IBIAS comes up with the supply and hangs on AVDD through a meter, so the
* AVDD source carries its current too.
Vavdd AVDD 0 pwl(0 0 {t_ramp} {vdd})
Vbias_meter AVDD BIAS_SUPPLY 0
Ibias BIAS_SUPPLY IBIAS pwl(0 0 {t_ramp} 1u)

* logic inputs at their standby levels
Ven EN 0 0
Vclamp CLAMP 0 pwl(0 0 {t_ramp} {dvdd})
Vrst RST 0 pwl(0 0 {t_ramp} {dvdd})
Vcds CDS 0 pwl(0 0 {t_ramp} {dvdd})
Vsh SH 0 pwl(0 0 {t_ramp} {dvdd})
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
Vsel3 SEL3 0 0
Vsel4 SEL4 0 0
Vdyrst DYRST 0 0

* detectors
i1 VCOM IN1 {iph}
c1 VCOM IN1 10p
g1 VCOM IN1 VCOM IN1 0.2u
i2 VCOM IN2 {iph}
c2 VCOM IN2 10p
g2 VCOM IN2 VCOM IN2 0.2u
i3 VCOM IN3 {iph}
c3 VCOM IN3 10p
g3 VCOM IN3 VCOM IN3 0.2u
i4 VCOM IN4 {iph}
c4 VCOM IN4 10p
g4 VCOM IN4 VCOM IN4 0.2u

* readout
* The ADC switches stay open in standby, so the outputs carry no load.
Xdut AVDD 0 IBIAS IN1 IN2 IN3 IN4 VCOM EN CLAMP RST CDS SH SEL1 SEL2 SEL3 SEL4 DYRST
+ OUT1 OUT2 OUT3 OUT4 ambientreadout

.options reltol=1e-4 method=gear
.control
set num_threads=1
save AVDD VCOM IN1 xdut.xcore.cs xdut.xcore.xch1.nd xdut.g1 vavdd#branch vbias_meter#branch
+ @n.xdut.xcore.xch1.xmin.nsg13_lv_pmos[ids] @n.xdut.xcore.xch2.xmin.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xch3.xmin.nsg13_lv_pmos[ids] @n.xdut.xcore.xch4.xmin.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xref.xmin1.nsg13_lv_pmos[ids] @n.xdut.xcore.xref.xmin2.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xref.xmin3.nsg13_lv_pmos[ids] @n.xdut.xcore.xref.xmin4.nsg13_lv_pmos[ids]
tran 10n 50u 0 20n

* AVDD current, with IBIAS
let i_avdd = -vavdd#branch
meas tran i_ramp max i_avdd from=0 to=10u
meas tran i_late max i_avdd from=11u to=50u
meas tran i_settled avg i_avdd from=40u to=50u
meas tran i_before avg i_avdd from=30u to=40u
meas tran i_bias avg vbias_meter#branch from=40u to=50u

* input devices
* The kit's PMOS reports ids positive from source to drain, so a negative
* value is backward conduction. The smallest over the run is kept.
let ids_ch1 = @n.xdut.xcore.xch1.xmin.nsg13_lv_pmos[ids]
let ids_ch2 = @n.xdut.xcore.xch2.xmin.nsg13_lv_pmos[ids]
let ids_ch3 = @n.xdut.xcore.xch3.xmin.nsg13_lv_pmos[ids]
let ids_ch4 = @n.xdut.xcore.xch4.xmin.nsg13_lv_pmos[ids]
let ids_ref1 = @n.xdut.xcore.xref.xmin1.nsg13_lv_pmos[ids]
let ids_ref2 = @n.xdut.xcore.xref.xmin2.nsg13_lv_pmos[ids]
let ids_ref3 = @n.xdut.xcore.xref.xmin3.nsg13_lv_pmos[ids]
let ids_ref4 = @n.xdut.xcore.xref.xmin4.nsg13_lv_pmos[ids]
meas tran low_ch1 min ids_ch1 from=0 to=50u
meas tran low_ch2 min ids_ch2 from=0 to=50u
meas tran low_ch3 min ids_ch3 from=0 to=50u
meas tran low_ch4 min ids_ch4 from=0 to=50u
meas tran low_ref1 min ids_ref1 from=0 to=50u
meas tran low_ref2 min ids_ref2 from=0 to=50u
meas tran low_ref3 min ids_ref3 from=0 to=50u
meas tran low_ref4 min ids_ref4 from=0 to=50u
meas tran end_ch1 avg ids_ch1 from=40u to=50u
meas tran end_ref1 avg ids_ref1 from=40u to=50u
let low_channel = low_ch1
if low_ch2 < low_channel
  let low_channel = low_ch2
end
if low_ch3 < low_channel
  let low_channel = low_ch3
end
if low_ch4 < low_channel
  let low_channel = low_ch4
end
let low_reference = low_ref1
if low_ref2 < low_reference
  let low_reference = low_ref2
end
if low_ref3 < low_reference
  let low_reference = low_ref3
end
if low_ref4 < low_reference
  let low_reference = low_ref4
end

* standby levels at the end
meas tran vcom_end find v(VCOM) at=50u
meas tran cs_end find v(xdut.xcore.cs) at=50u
meas tran in1_end find v(IN1) at=50u
meas tran nd1_end find v(xdut.xcore.xch1.nd) at=50u
meas tran g1_end find v(xdut.g1) at=50u

let ramp_peak_ua = i_ramp*1e6
let standby_peak_ua = i_late*1e6
let avdd_ua = i_settled*1e6
let standby_ua = (i_settled - i_bias)*1e6
let drift_na = (i_settled - i_before)*1e9
let in_low_channel_na = low_channel*1e9
let in_low_reference_na = low_reference*1e9
let in_ch1_na = end_ch1*1e9
let in_ref_na = end_ref1*1e9
print ramp_peak_ua standby_peak_ua avdd_ua standby_ua drift_na
print in_low_channel_na in_low_reference_na in_ch1_na in_ref_na
print vcom_end cs_end in1_end nd1_end g1_end
.endc

.end
