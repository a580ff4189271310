* read phases for block benches, through 1 kOhm with 2 ns edges
* Four slots from tread, each tslot long. From the start of its slot, DYRST is
* high for 125 ns, SEL from tsel to tdesel and the ADC strobe from tadc to
* tsample. Slot `held` keeps SEL and its strobe on for thold more, and the
* slots after it start thold later. tread defaults to 1 s, past every run, so
* SEL and DYRST stay low.
.param tread=1 tslot=1u tsel=125n tdesel=875n tadc=250n tsample=750n held=0 thold=4u
.param ts1 = {tread}
.param ts2 = {tread + tslot + (held > 0.5 && held < 1.5 ? thold : 0)}
.param ts3 = {tread + 2*tslot + (held > 0.5 && held < 2.5 ? thold : 0)}
.param ts4 = {tread + 3*tslot + (held > 0.5 && held < 3.5 ? thold : 0)}
.param hold1 = {held > 0.5 && held < 1.5 ? thold : 0}
.param hold2 = {held > 1.5 && held < 2.5 ? thold : 0}
.param hold3 = {held > 2.5 && held < 3.5 ? thold : 0}
.param hold4 = {held > 3.5 && held < 4.5 ? thold : 0}

* discharge at the start of every slot
vdyr dyrs 0 pwl(0 0
+ {ts1} 0 {ts1+2n} {vdd} {ts1+125n} {vdd} {ts1+127n} 0
+ {ts2} 0 {ts2+2n} {vdd} {ts2+125n} {vdd} {ts2+127n} 0
+ {ts3} 0 {ts3+2n} {vdd} {ts3+125n} {vdd} {ts3+127n} 0
+ {ts4} 0 {ts4+2n} {vdd} {ts4+125n} {vdd} {ts4+127n} 0)
rdyr dyrs dyrsta 1k

* select, true and complement
vsel1 sels1 0 pwl(0 0 {ts1+tsel} 0 {ts1+tsel+2n} {vdd} {ts1+tdesel+hold1} {vdd} {ts1+tdesel+hold1+2n} 0)
vsel2 sels2 0 pwl(0 0 {ts2+tsel} 0 {ts2+tsel+2n} {vdd} {ts2+tdesel+hold2} {vdd} {ts2+tdesel+hold2+2n} 0)
vsel3 sels3 0 pwl(0 0 {ts3+tsel} 0 {ts3+tsel+2n} {vdd} {ts3+tdesel+hold3} {vdd} {ts3+tdesel+hold3+2n} 0)
vsel4 sels4 0 pwl(0 0 {ts4+tsel} 0 {ts4+tsel+2n} {vdd} {ts4+tdesel+hold4} {vdd} {ts4+tdesel+hold4+2n} 0)
vseln1 selns1 0 pwl(0 {vdd} {ts1+tsel} {vdd} {ts1+tsel+2n} 0 {ts1+tdesel+hold1} 0 {ts1+tdesel+hold1+2n} {vdd})
vseln2 selns2 0 pwl(0 {vdd} {ts2+tsel} {vdd} {ts2+tsel+2n} 0 {ts2+tdesel+hold2} 0 {ts2+tdesel+hold2+2n} {vdd})
vseln3 selns3 0 pwl(0 {vdd} {ts3+tsel} {vdd} {ts3+tsel+2n} 0 {ts3+tdesel+hold3} 0 {ts3+tdesel+hold3+2n} {vdd})
vseln4 selns4 0 pwl(0 {vdd} {ts4+tsel} {vdd} {ts4+tsel+2n} 0 {ts4+tdesel+hold4} 0 {ts4+tdesel+hold4+2n} {vdd})
rsel1 sels1 sela1 1k
rsel2 sels2 sela2 1k
rsel3 sels3 sela3 1k
rsel4 sels4 sela4 1k
rseln1 selns1 seln1 1k
rseln2 selns2 seln2 1k
rseln3 selns3 seln3 1k
rseln4 selns4 seln4 1k
