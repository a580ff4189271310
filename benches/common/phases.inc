* frame phases for block benches, through 1 kOhm with 2 ns edges
* A frame after wake: EN rises at t0 and CLAMP falls 1.5 us later.
* A settled frame (settled=1): EN rises at 0.1 us and CLAMP falls at 0.3 us, so
* the loop has t0 - 0.3 us to come to rest; the settled operating point itself
* does not always converge. rsthold=1 keeps RST high, and RST and CDS fall
* tearly ahead of their frame times. At tdown EN falls and CLAMP and RST rise,
* as at the end of the frame's window; its default lies past every run.
.param ten = {settled > 0.5 ? 0.1u : t0}
.param tclf = {settled > 0.5 ? 0.3u : t0 + 1.5u}
.param tearly = 0
.param tdown = 1
vena enas 0 pwl(0 0 {ten} 0 {ten+2n} {vdd} {tdown} {vdd} {tdown+2n} 0)
venn enns 0 pwl(0 {vdd} {ten} {vdd} {ten+2n} 0 {tdown} 0 {tdown+2n} {vdd})
vcla clas 0 pwl(0 {vdd} {tclf} {vdd} {tclf+2n} 0 {tdown} 0 {tdown+2n} {vdd})
vcln clns 0 pwl(0 0 {tclf} 0 {tclf+2n} {vdd} {tdown} {vdd} {tdown+2n} 0)
vrst rsts 0 pwl(0 {vdd} {t0+5u-tearly} {vdd} {t0+5.002u-tearly} {vdd*rsthold} {tdown} {vdd*rsthold} {tdown+2n} {vdd})
vcds cdss 0 pwl(0 {vdd} {t0+5.125u-tearly} {vdd} {t0+5.127u-tearly} 0)
vcdn cdns 0 pwl(0 0 {t0+5.125u-tearly} 0 {t0+5.127u-tearly} {vdd})
vsh shs 0 pwl(0 {vdd} {t0+7.625u} {vdd} {t0+7.627u} 0)
vshn shns 0 pwl(0 0 {t0+7.625u} 0 {t0+7.627u} {vdd})
rena enas ena 1k
renn enns enn 1k
rcla clas clampa 1k
rcln clns clampn 1k
rrst rsts rsta 1k
rcds cdss cdsa 1k
rcdn cdns cdsn 1k
rsh shs sha 1k
rshn shns shn 1k
