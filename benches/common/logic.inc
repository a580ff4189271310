* logic pins of the readout at DVDD, through 1 kOhm with 2 ns edges

* frame, as in phases.inc
.param ten = {settled > 0.5 ? 0.1u : t0}
.param tclf = {settled > 0.5 ? 0.3u : t0 + 1.5u}
.param tearly = 0
.param tdown = 1

* read slots on the sequencer's steps
* tadc and tsample place the including deck's ADC strobe, which the sequencer
* closes together with DYRST. Slot `held` keeps SEL and its strobe on for thold
* more, and the slots after it start thold later. tread defaults to 1 s, past
* every run.
.param tread=1 tslot=1u tsel=125n tdesel=875n tadc=0 tsample=750n held=0 thold=4u
.param ts1 = {tread}
.param ts2 = {tread + tslot + (held > 0.5 && held < 1.5 ? thold : 0)}
.param ts3 = {tread + 2*tslot + (held > 0.5 && held < 2.5 ? thold : 0)}
.param ts4 = {tread + 3*tslot + (held > 0.5 && held < 3.5 ? thold : 0)}
.param hold1 = {held > 0.5 && held < 1.5 ? thold : 0}
.param hold2 = {held > 1.5 && held < 2.5 ? thold : 0}
.param hold3 = {held > 2.5 && held < 3.5 ? thold : 0}
.param hold4 = {held > 3.5 && held < 4.5 ? thold : 0}

* EN, CLAMP, RST, CDS and SH
* At tdown EN falls and CLAMP and RST rise. CDS rises as the last slot ends.
ven ens 0 pwl(0 0 {ten} 0 {ten+2n} {dvdd} {tdown} {dvdd} {tdown+2n} 0)
vclamp clamps 0 pwl(0 {dvdd} {tclf} {dvdd} {tclf+2n} 0 {tdown} 0 {tdown+2n} {dvdd})
vrst rsts 0 pwl(0 {dvdd} {t0+5u-tearly} {dvdd} {t0+5.002u-tearly} {dvdd*rsthold} {tdown} {dvdd*rsthold} {tdown+2n} {dvdd})
vcds cdss 0 pwl(0 {dvdd} {t0+5.125u-tearly} {dvdd} {t0+5.127u-tearly} 0 {ts4+tslot+hold4} 0 {ts4+tslot+hold4+2n} {dvdd})
vsh shs 0 pwl(0 {dvdd} {t0+7.625u} {dvdd} {t0+7.627u} 0)
ren ens en 1k
rclamp clamps clamp 1k
rrst rsts rst 1k
rcds cdss cds 1k
rsh shs sh 1k

* discharge at the start of every slot
vdyrst dyrsts 0 pwl(0 0
+ {ts1} 0 {ts1+2n} {dvdd} {ts1+125n} {dvdd} {ts1+127n} 0
+ {ts2} 0 {ts2+2n} {dvdd} {ts2+125n} {dvdd} {ts2+127n} 0
+ {ts3} 0 {ts3+2n} {dvdd} {ts3+125n} {dvdd} {ts3+127n} 0
+ {ts4} 0 {ts4+2n} {dvdd} {ts4+125n} {dvdd} {ts4+127n} 0)
rdyrst dyrsts dyrst 1k

* select
vsel1 sels1 0 pwl(0 0 {ts1+tsel} 0 {ts1+tsel+2n} {dvdd} {ts1+tdesel+hold1} {dvdd} {ts1+tdesel+hold1+2n} 0)
vsel2 sels2 0 pwl(0 0 {ts2+tsel} 0 {ts2+tsel+2n} {dvdd} {ts2+tdesel+hold2} {dvdd} {ts2+tdesel+hold2+2n} 0)
vsel3 sels3 0 pwl(0 0 {ts3+tsel} 0 {ts3+tsel+2n} {dvdd} {ts3+tdesel+hold3} {dvdd} {ts3+tdesel+hold3+2n} 0)
vsel4 sels4 0 pwl(0 0 {ts4+tsel} 0 {ts4+tsel+2n} {dvdd} {ts4+tdesel+hold4} {dvdd} {ts4+tdesel+hold4+2n} 0)
rsel1 sels1 sel1 1k
rsel2 sels2 sel2 1k
rsel3 sels3 sel3 1k
rsel4 sels4 sel4 1k
