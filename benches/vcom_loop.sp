* vcom_loop: VCOM flipped follower loop gain, broken at the shunt sink's gate
.param iph=5n

* Three paths close through VCOM and the follower's shunt XMf2: VCOM into the
* source of XMf1, VCOM through the standby stack and its keeper into VQ at
* XMf1's gate, and VCOM through the nulling resistor XRm and XCm into XF. Cut at
* XMf1's source, the loop read -12 at DC, because the path through VQ stayed
* closed, and a cut at XMf1's drain leaves the loop through XRm and XCm closed.
* Every path passes XMf2's gate, so scripts/loop_bench.py moves that terminal
* onto the extra port XF2X of the vcom cell and brings XF out beside it.

* supplies and bias
vdd avdd 0 {vdd}
ibias avdd ibias 1u

* EN high, CLAMP low, RST high
vena ena 0 {vdd}
venn enn 0 0
vcla clampa 0 0
vcln clampn 0 {vdd}
vrst rsta 0 {vdd}

* detectors, shunts noiseless
i1 vcom in1 {iph}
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

.include $ROOT/cells/sbdi_core.sp

* bias, detector common with its loop cut, and the core with every injection loop closed
xbias avdd 0 ibias ena enn pbo vbpt vcn vatb bias
xvcom avdd 0 ibias pbo ena enn clampn vcom vclp1 vclp2 vclp3 vclp4 gpark vcp xf2x xf vcom
xcore avdd 0 in1 in2 in3 in4 vcom vclp1 vclp2 vclp3 vclp4 gpark vcn vcp vbpt vatb
+ g1 g2 g3 g4 g1 g2 g3 g4 int1 int2 int3 int4 clampa clampn rsta enn sbdi_core
vprobe xf2x xf dc 0 ac 1
iprobe 0 xf2x dc 0 ac 0

.control
set num_threads=1
let margins = vector(2)
let crossings = vector(2)
let gains = vector(2)
let currents = vector(2)
let currents[0] = 5n
let currents[1] = 130n
let n = 0

while n < 2
  let ic = currents[n]
  alterparam iph = $&ic
  reset

  * voltage injection, then current injection, on one operating point
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 0.01 1g
  set vrun = $curplot
  let vv = v(xf2x)
  let iv = i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 0.01 1g

  * return ratio by Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability"
  let d = 2*({$vrun}.iv*v(xf2x) - {$vrun}.vv*i(vprobe)) + {$vrun}.vv + i(vprobe)
  let t = d/(1 - d)
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  * a missing crossing ends the run without figures
  let ugf = -1
  meas ac ugf when tdb=0 fall=1
  if ugf < 0
    echo "error: no unity crossing at $&ic A"
    quit 1
  end
  let above = length(tdb)*mean(tdb gt 0)
  let below = length(tdb)*mean(real(frequency) lt ugf)
  if abs(above - below) > 0.5
    echo "error: loop gain crosses unity more than once at $&ic A"
    quit 1
  end
  let ph0 = tph[0]
  if abs(ph0) > 90
    echo "error: positive feedback at low frequency at $&ic A"
    quit 1
  end
  * a failed measure keeps an earlier value, so the phase starts out of range
  let phu = 1e3
  meas ac phu find tph at=ugf
  if phu > 360
    echo "error: no phase at the unity crossing at $&ic A"
    quit 1
  end
  let margins[n] = 180 + phu
  let crossings[n] = ugf/1000
  let gains[n] = tdb[0]
  let n = n + 1
end

let pm5 = margins[0]
let pm130 = margins[1]
let ugf5 = crossings[0]
let ugf130 = crossings[1]
let dc5 = gains[0]
let dc130 = gains[1]
echo "pm5_deg = $&pm5"
echo "pm130_deg = $&pm130"
echo "ugf5_khz = $&ugf5"
echo "ugf130_khz = $&ugf130"
echo "dc5_db = $&dc5"
echo "dc130_db = $&dc130"
.endc
.end
