* overload: channel 1 at ten times full scale for one frame, then a 50 nA frame
.param iph1=1.3u iph2=5n iph3=5n iph4=5n
.param t1=1u t2=14u tnext=11.7u

* detectors; channel 1 moves to 50 nA in the standby between the frames
i1 vcom in1 pwl(0 {iph1} {tnext} {iph1} {tnext+2n} 50n)
c1 vcom in1 10p
g1 vcom in1 vcom in1 0.2u
i2 vcom in2 {iph2}
c2 vcom in2 10p
g2 vcom in2 vcom in2 0.2u
i3 vcom in3 {iph3}
c3 vcom in3 10p
g3 vcom in3 vcom in3 0.2u
i4 vcom in4 {iph4}
c4 vcom in4 10p
g4 vcom in4 vcom in4 0.2u

.include $ROOT/benches/common/frontend.inc

* two frames after wake, through 1 kOhm with 2 ns edges
* Standby between the frames lasts 4.5 us instead of about 92 us, to keep the
* run short. Each frame ends with RST, CDS, SH and CLAMP rising 125 ns apart,
* then EN falling.
.param e1=2n
vena enas 0 pwl(0 0 {t1} 0 {t1+e1} {vdd} {t1+8.5u} {vdd} {t1+8.5u+e1} 0
+ {t2} 0 {t2+e1} {vdd})
venn enns 0 pwl(0 {vdd} {t1} {vdd} {t1+e1} 0 {t1+8.5u} 0 {t1+8.5u+e1} {vdd}
+ {t2} {vdd} {t2+e1} 0)
vcla clas 0 pwl(0 {vdd} {t1+1.5u} {vdd} {t1+1.5u+e1} 0 {t1+8.375u} 0 {t1+8.375u+e1} {vdd}
+ {t2+1.5u} {vdd} {t2+1.5u+e1} 0)
vcln clns 0 pwl(0 0 {t1+1.5u} 0 {t1+1.5u+e1} {vdd} {t1+8.375u} {vdd} {t1+8.375u+e1} 0
+ {t2+1.5u} 0 {t2+1.5u+e1} {vdd})
vrst rsts 0 pwl(0 {vdd} {t1+5u} {vdd} {t1+5u+e1} 0 {t1+8u} 0 {t1+8u+e1} {vdd}
+ {t2+5u} {vdd} {t2+5u+e1} 0)
vcds cdss 0 pwl(0 {vdd} {t1+5.125u} {vdd} {t1+5.125u+e1} 0 {t1+8.125u} 0 {t1+8.125u+e1} {vdd}
+ {t2+5.125u} {vdd} {t2+5.125u+e1} 0)
vcdn cdns 0 pwl(0 0 {t1+5.125u} 0 {t1+5.125u+e1} {vdd} {t1+8.125u} {vdd} {t1+8.125u+e1} 0
+ {t2+5.125u} 0 {t2+5.125u+e1} {vdd})
vsh shs 0 pwl(0 {vdd} {t1+7.625u} {vdd} {t1+7.625u+e1} 0 {t1+8.25u} 0 {t1+8.25u+e1} {vdd}
+ {t2+7.625u} {vdd} {t2+7.625u+e1} 0)
vshn shns 0 pwl(0 0 {t1+7.625u} 0 {t1+7.625u+e1} {vdd} {t1+8.25u} {vdd} {t1+8.25u+e1} 0
+ {t2+7.625u} 0 {t2+7.625u+e1} {vdd})
rena enas ena 1k
renn enns enn 1k
rcla clas clampa 1k
rcln clns clampn 1k
rrst rsts rsta 1k
rcds cdss cdsa 1k
rcdn cdns cdsn 1k
rsh shs sha 1k
rshn shns shn 1k

.options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
save v(in1) v(vcom) v(h1) v(h2) v(h3) v(h4) v(int1)

* integration window of the first frame, RST falling to SH falling, its last
* microsecond, and the read times
let win_start = 6u
let win_stop = 8.625u
let win_late = 7.625u
let read1 = 8.7u
let read2 = 21.7u

* A failed meas keeps the value it had, so each starts from a sentinel that no node reaches.

* overload frame, then the 50 nA frame
tran 5n 22.2u 0 50n
let in_off = v(in1) - v(vcom)
let in_hi = -1e3
let in_lo = -1e3
let o2 = -1e3
let o3 = -1e3
let o4 = -1e3
let n1 = -1e3
let int_peak = -1e3
let int_hold = -1e3
let int_pp = -1e3
meas tran in_hi max in_off from=$&win_start to=$&win_stop
meas tran in_lo min in_off from=$&win_start to=$&win_stop
meas tran int_peak max v(int1) from=$&win_start to=$&win_stop
meas tran int_hold find v(int1) at=$&win_stop
meas tran int_pp pp v(int1) from=$&win_late to=$&win_stop
meas tran o2 find v(h2) at=$&read1
meas tran o3 find v(h3) at=$&read1
meas tran o4 find v(h4) at=$&read1
meas tran n1 find v(h1) at=$&read2
if in_hi < -1e2 | in_lo < -1e2 | o2 < -1e2 | o3 < -1e2 | o4 < -1e2 | n1 < -1e2
  echo "error: a measure of the overload run found no value"
  quit 1
end
if int_peak < -1e2 | int_hold < -1e2 | int_pp < -1e2
  echo "error: a measure of INT1 in the overload run found no value"
  quit 1
end

* ringing of INT1 while the antiblooming loop holds it: its highest point above
* the level held at SH falling, and its peak-to-peak over the last microsecond
let int_overshoot = 1000*(int_peak - int_hold)
let int_ring = 1000*int_pp
set int_hold_s = "$&int_hold"
set int_overshoot_s = "$&int_overshoot"
set int_ring_s = "$&int_ring"
set in_hi_s = "$&in_hi"
set in_lo_s = "$&in_lo"
set o2_s = "$&o2"
set o3_s = "$&o3"
set o4_s = "$&o4"
set n1_s = "$&n1"

* the same two frames with channel 1 at 5 nA in the first
alterparam iph1=5n
reset
tran 5n 22.2u 0 50n
let q1 = -1e3
let q2 = -1e3
let q3 = -1e3
let q4 = -1e3
let l1 = -1e3
meas tran q1 find v(h1) at=$&read1
meas tran q2 find v(h2) at=$&read1
meas tran q3 find v(h3) at=$&read1
meas tran q4 find v(h4) at=$&read1
meas tran l1 find v(h1) at=$&read2
if q1 < -1e2 | q2 < -1e2 | q3 < -1e2 | q4 < -1e2 | l1 < -1e2
  echo "error: a measure of the quiet run found no value"
  quit 1
end

* full scale from channel 1 at 5 and 50 nA, scaled to 130 nA
let fs = (l1 - q1)*130/45
if fs < 0.05
  echo "error: channel 1 moved by less than a third of the expected full scale"
  quit 1
end

let c2 = 100*($o2_s - q2)/fs
let c3 = 100*($o3_s - q3)/fs
let c4 = 100*($o4_s - q4)/fs
let xtalk_pct = abs(c2)
if abs(c3) > xtalk_pct
  let xtalk_pct = abs(c3)
end
if abs(c4) > xtalk_pct
  let xtalk_pct = abs(c4)
end
let in_dist_mv = 1000*abs($in_hi_s)
if abs($in_lo_s) > abs($in_hi_s)
  let in_dist_mv = 1000*abs($in_lo_s)
end
let next_err_pct = 100*($n1_s - l1)/fs
let fs_mv = 1000*fs
echo "xtalk_pct = $&xtalk_pct"
echo "ch2_pct = $&c2"
echo "ch3_pct = $&c3"
echo "ch4_pct = $&c4"
echo "in_dist_mv = $&in_dist_mv"
echo "next_err_pct = $&next_err_pct"
echo "fs_mv = $&fs_mv"
echo "int_hold_v = $int_hold_s"
echo "int_overshoot_mv = $int_overshoot_s"
echo "int_ring_pp_mv = $int_ring_s"
.endc
.end
