* noise: input noise current of channel 1 at 5 nA and 10 kHz
.param iph=5n

* supplies and bias
vdd avdd 0 {vdd}
ibias avdd ibias 1u

* EN high, CLAMP low, RST low
vena ena 0 {vdd}
venn enn 0 0
vcla clampa 0 0
vcln clampn 0 {vdd}
vrst rsta 0 0

* detectors, shunts noiseless
i1 vcom in1 dc {iph} ac 1
c1 vcom in1 10p
gsh1 vcom in1 vcom in1 0.2u
i2 vcom in2 {iph}
c2 vcom in2 10p
gsh2 vcom in2 vcom in2 0.2u
i3 vcom in3 {iph}
c3 vcom in3 10p
gsh3 vcom in3 vcom in3 0.2u
i4 vcom in4 {iph}
c4 vcom in4 10p
gsh4 vcom in4 vcom in4 0.2u

* INT is held by a source with RST open, since a closed reset switch would add its 4kT/Ron noise, which is absent during integration
vint1 int1 0 0.08
vint2 int2 0 0.08
vint3 int3 0 0.08
vint4 int4 0 0.08

* INT1 current to OUT, noiseless
hout out 0 vint1 1

.include $ROOT/cells/sbdi_core.sp

* bias, detector common and readout front end
xbias avdd 0 ibias ena enn pbo vbpt vcn vatb bias
xvcom avdd 0 ibias pbo ena enn clampn vcom vclp1 vclp2 vclp3 vclp4 gpark vcp vcom
xcore avdd 0 in1 in2 in3 in4 vcom vclp1 vclp2 vclp3 vclp4 gpark vcn vcp vbpt vatb
+ g1 g2 g3 g4 g1 g2 g3 g4 int1 int2 int3 int4 clampa clampn rsta enn sbdi_core

.control
set num_threads=1

* transfer from the photocurrent to INT1
ac lin 1 10k 10k
let h = abs(i(vint1))
set transfer = "$&h"

* output noise and its sources
noise v(out) i1 lin 1 10k 10k 1
setplot noise1
let in_fa = 1e15*onoise_spectrum/$transfer
echo "in_fa = $&in_fa"
echo "transfer_aa = $transfer"

* every source at 10 kHz; scripts/measure.py lists the largest by device path
set wr_singlescale
set wr_vecnames
wrdata noise_sources.txt all
.endc
.end
