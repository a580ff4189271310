* vcom_rout: VCOM level and output resistance with EN high, all channels at 5 nA
.param iph=5n

* supplies and bias
vdd avdd 0 {vdd}
ibias avdd ibias 1u

* EN high, CLAMP low, RST high
vena ena 0 {vdd}
venn enn 0 0
vcla clampa 0 0
vcln clampn 0 {vdd}
vrst rsta 0 {vdd}

* detectors, the test current into VCOM beside them
i1 vcom in1 {iph}
c1 vcom in1 10p
g1 vcom in1 vcom in1 0.2u
i2 vcom in2 {iph}
c2 vcom in2 10p
g2 vcom in2 vcom in2 0.2u
i3 vcom in3 {iph}
c3 vcom in3 10p
g3 vcom in3 vcom in3 0.2u
i4 vcom in4 {iph}
c4 vcom in4 10p
g4 vcom in4 vcom in4 0.2u
itest vcom 0 dc 0 ac 1

.include $ROOT/cells/sbdi_core.sp

* bias, detector common and core
xbias avdd 0 ibias ena enn pbo vbpt vcn vatb bias
xvcom avdd 0 ibias pbo ena enn clampn vcom vclp1 vclp2 vclp3 vclp4 gpark vcp vcom
xcore avdd 0 in1 in2 in3 in4 vcom vclp1 vclp2 vclp3 vclp4 gpark vcn vcp vbpt vatb
+ g1 g2 g3 g4 g1 g2 g3 g4 int1 int2 int3 int4 clampa clampn rsta enn sbdi_core

.control
set num_threads=1

* level, then the level with 1.3 uA more drawn from VCOM
op
let level = v(vcom)
set level_s = "$&level"
alter itest dc=1.3u
op
let vcom_v = $level_s
let rdc_kohm = (vcom_v - v(vcom))/1.3u/1000
set rdc_s = "$&rdc_kohm"
alter itest dc=0

* output impedance from 1 kHz to 10 MHz
ac dec 10 1k 10meg
let zout = abs(v(vcom))
meas ac z10k find zout at=10k
meas ac z100k find zout at=100k
meas ac z1meg find zout at=1meg
meas ac zpeak max zout
let r10k_kohm = z10k/1000
let r100k_kohm = z100k/1000
let r1meg_kohm = z1meg/1000
let zpeak_kohm = zpeak/1000
echo "vcom_v = $level_s"
echo "rdc_kohm = $rdc_s"
echo "r10k_kohm = $&r10k_kohm"
echo "r100k_kohm = $&r100k_kohm"
echo "r1meg_kohm = $&r1meg_kohm"
echo "zpeak_kohm = $&zpeak_kohm"
.endc
.end
