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
xvcom avdd 0 ibias pbo ena enn clampn vcom vclp gpark vcp vcom
xcore avdd 0 in1 in2 in3 in4 vcom vclp gpark vcn vcp vbpt vatb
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

* three largest listed sources, input-referred
let t1 = 0
let t2 = 0
let t3 = 0
set n1 = none
set n2 = none
set n3 = none
set sources = ( n.xcore.xch1.xmin.nsg13_lv_pmos n.xcore.xch1.xmtl.nsg13_lv_pmos n.xcore.xch1.xmld.nsg13_lv_nmos n.xcore.xch1.xmlc.nsg13_lv_nmos )
set sources = ( $sources n.xcore.xch1.xminj.nsg13_lv_pmos n.xcore.xch1.xmcas.nsg13_lv_pmos n.xcore.xch1.xrdeg.nr1 n.xcore.xch1.xmsk.nsg13_lv_nmos n.xcore.xch1.xmbyp.nsg13_lv_pmos )
set sources = ( $sources n.xcore.xch1.xmrst.nsg13_lv_nmos n.xcore.xch1.xmcln.nsg13_lv_nmos n.xcore.xch1.xmclp.nsg13_lv_pmos n.xcore.xch1.xmpg.nsg13_lv_nmos )
set sources = ( $sources n.xcore.xref.xmin1.nsg13_lv_pmos n.xcore.xref.xmtl1.nsg13_lv_pmos n.xcore.xref.xmd1.nsg13_lv_nmos n.xcore.xref.xmc1.nsg13_lv_nmos )
set sources = ( $sources n.xbias.xmptl.nsg13_lv_pmos n.xbias.xmnb.nsg13_lv_nmos n.xbias.xmntl.nsg13_lv_nmos n.xbias.xmpbo.nsg13_lv_pmos )
set sources = ( $sources n.xbias.xmnbo.nsg13_lv_nmos n.xbias.xmpcn.nsg13_lv_pmos n.xbias.xmncn.nsg13_lv_nmos )
foreach dev $sources
  let val = 1e15*onoise_{$dev}/$transfer
  if val > t1
    let t3 = t2
    set n3 = "$n2"
    let t2 = t1
    set n2 = "$n1"
    let t1 = val
    set n1 = "$dev"
  else
    if val > t2
      let t3 = t2
      set n3 = "$n2"
      let t2 = val
      set n2 = "$dev"
    else
      if val > t3
        let t3 = val
        set n3 = "$dev"
      end
    end
  end
end
echo "largest: $n1 at $&t1 fA/rtHz"
echo "second: $n2 at $&t2 fA/rtHz"
echo "third: $n3 at $&t3 fA/rtHz"
.endc
.end
