* park_loop: G park buffer loop gain, broken at its inverting input's gate
.param iph=5n

* The park buffer is a five-transistor amplifier in unity gain: its output
* GPARK is both the drain of XMbi2 and, as the feedback wire, its gate. The
* gate carries no DC current and the whole loop passes it, so
* scripts/loop_bench.py moves the gate of XMbi2 onto the extra port GPARKX of
* the vcom cell before this deck runs. XMbi2's gate-to-drain capacitance then
* lies across the cut, which the return ratio accounts for.

* supplies and bias
vdd avdd 0 {vdd}
ibias avdd ibias 1u

* EN and CLAMP high, RST high: each IN clamped, each G on the park buffer
vena ena 0 {vdd}
venn enn 0 0
vcla clampa 0 {vdd}
vcln clampn 0 0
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

* bias, detector common with the park buffer's loop cut, and the core parked
xbias avdd 0 ibias ena enn pbo vbpt vcn vatb bias
xvcom avdd 0 ibias pbo ena enn clampn vcom vclp1 vclp2 vclp3 vclp4 gpark vcp gparkx vcom
xcore avdd 0 in1 in2 in3 in4 vcom vclp1 vclp2 vclp3 vclp4 gpark vcn vcp vbpt vatb
+ g1 g2 g3 g4 g1 g2 g3 g4 int1 int2 int3 int4 clampa clampn rsta enn sbdi_core
vprobe gparkx gpark dc 0 ac 1
iprobe 0 gparkx dc 0 ac 0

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
  let vv = v(gparkx)
  let iv = i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 0.01 1g

  * return ratio by Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability"
  let d = 2*({$vrun}.iv*v(gparkx) - {$vrun}.vv*i(vprobe)) + {$vrun}.vv + i(vprobe)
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
