* overload: channel 1 at ten times full scale after wake, neighbours at 5 nA
.param iph1=1.3u gsh1=0.2u settled=0 rsthold=0
.param iph2=5n iph3=5n iph4=5n step2=0 tstep=6u t0=1u

.include $ROOT/benches/common/phases.inc
.include $ROOT/benches/common/detectors.inc
.include $ROOT/benches/common/frontend.inc

.options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
set num_threads=1
save v(in1) v(vcom) v(g1) v(int1) v(h1) v(h2) v(h3) v(h4)

* integration window, RST falling to SH falling
let win_start = 6u
let win_stop = 8.625u

* overload frame
tran 5n 9.2u 0 20n
let in_off = v(in1) - v(vcom)
meas tran in_hi max in_off from=$&win_start to=$&win_stop
meas tran in_lo min in_off from=$&win_start to=$&win_stop
meas tran g_lo min v(g1) from=$&win_start to=$&win_stop
meas tran int_hi max v(int1) from=$&win_start to=$&win_stop
meas tran o2 find v(h2) at=8.7u
meas tran o3 find v(h3) at=8.7u
meas tran o4 find v(h4) at=8.7u
set in_hi_s = "$&in_hi"
set in_lo_s = "$&in_lo"
set g_lo_s = "$&g_lo"
set int_hi_s = "$&int_hi"
set o2_s = "$&o2"
set o3_s = "$&o3"
set o4_s = "$&o4"

* same frame without the overload
alterparam iph1=5n
reset
tran 5n 9.2u 0 20n
let in_off = v(in1) - v(vcom)
meas tran q_hi max in_off from=$&win_start to=$&win_stop
meas tran q_lo min in_off from=$&win_start to=$&win_stop
meas tran q2 find v(h2) at=8.7u
meas tran q3 find v(h3) at=8.7u
meas tran q4 find v(h4) at=8.7u
set q_hi_s = "$&q_hi"
set q_lo_s = "$&q_lo"
set q2_s = "$&q2"
set q3_s = "$&q3"
set q4_s = "$&q4"

* full scale on channel 1, against a dark frame
alterparam iph1=130n
reset
tran 5n 9.2u 0 20n
meas tran f1 find v(h1) at=8.7u
set f1_s = "$&f1"
alterparam iph1=0
reset
tran 5n 9.2u 0 20n
meas tran d1 find v(h1) at=8.7u

let fs = $f1_s - d1
let in_dist = abs($in_hi_s)
if abs($in_lo_s) > in_dist
  let in_dist = abs($in_lo_s)
end
let quiet_dist = abs($q_hi_s)
if abs($q_lo_s) > quiet_dist
  let quiet_dist = abs($q_lo_s)
end
let c2 = 100*($o2_s - $q2_s)/fs
let c3 = 100*($o3_s - $q3_s)/fs
let c4 = 100*($o4_s - $q4_s)/fs
let worst = abs(c2)
if abs(c3) > worst
  let worst = abs(c3)
end
if abs(c4) > worst
  let worst = abs(c4)
end

let in_dist_mv = 1000*in_dist
let quiet_dist_mv = 1000*quiet_dist
let fs_mv = 1000*fs
let g1_min_v = $g_lo_s
let int1_max_v = $int_hi_s
echo "in_dist_mv = $&in_dist_mv"
echo "quiet_dist_mv = $&quiet_dist_mv"
echo "fs_mv = $&fs_mv"
echo "ch2_pct = $&c2"
echo "ch3_pct = $&c3"
echo "ch4_pct = $&c4"
echo "worst_pct = $&worst"
echo "g1_min_v = $&g1_min_v"
echo "int1_max_v = $&int1_max_v"
.endc
.end
