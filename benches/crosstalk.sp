* crosstalk: channel 2 steps by 130 nA through the frame, rising and falling, neighbours at 5 nA
.param t0=1u period=7u
.param xstep=1 xref=0

* Eight windows follow one wake. The first is the frame after wake (EN at t0,
* CLAMP falls 1.5 us later, RST at t0 + 5 us); EN then stays high and the
* later windows repeat every period, so the wake is simulated once.
.param w1={t0+5u} w2={w1+period} w3={w2+period} w4={w3+period}
.param w5={w4+period} w6={w5+period} w7={w6+period} w8={w7+period}

* Channel 2 steps once in each window, in turn rising and falling, at an onset
* from CDS falling (RST + 0.125 us): 0.5 us before it, 0.375 and 1.625 us
* after it, and 0.125 us before SH falls, each onset in two windows.
.param s1={w1-0.375u} s2={w2-0.375u} s3={w3+0.5u} s4={w4+0.5u}
.param s5={w5+1.75u} s6={w6+1.75u} s7={w7+2.5u} s8={w8+2.5u}

* The reference run holds channel 2 steady through each window at the level
* that the window starts from, and changes it 0.5 us after SH rises. Both runs
* carry both sources, so both have every corner of the two PWLs as a breakpoint.
.param b1={w1+3.5u} b2={w2+3.5u} b3={w3+3.5u} b4={w4+3.5u}
.param b5={w5+3.5u} b6={w6+3.5u} b7={w7+3.5u}
.param on={130n*xstep} ron={130n*xref}

* photodiode models: current, 10 pF and a noiseless 5 MOhm shunt from VCOM to each input
i1 vcom in1 5n
c1 vcom in1 10p
g1 vcom in1 vcom in1 0.2u
i2s vcom in2 pwl(0 0 {s1} 0 {s1+2n} {on} {s2} {on} {s2+2n} 0 {s3} 0 {s3+2n} {on} {s4} {on} {s4+2n} 0
+ {s5} 0 {s5+2n} {on} {s6} {on} {s6+2n} 0 {s7} 0 {s7+2n} {on} {s8} {on} {s8+2n} 0)
i2r vcom in2 pwl(0 0 {b1} 0 {b1+2n} {ron} {b2} {ron} {b2+2n} 0 {b3} 0 {b3+2n} {ron} {b4} {ron} {b4+2n} 0
+ {b5} 0 {b5+2n} {ron} {b6} {ron} {b6+2n} 0 {b7} 0 {b7+2n} {ron})
c2 vcom in2 10p
g2 vcom in2 vcom in2 0.2u
i3 vcom in3 5n
c3 vcom in3 10p
g3 vcom in3 vcom in3 0.2u
i4 vcom in4 5n
c4 vcom in4 10p
g4 vcom in4 vcom in4 0.2u

* phases through 1 kOhm with 2 ns edges: in each window RST falls at w, CDS
* 0.125 us later and SH 2.5 us after CDS; RST, CDS and SH rise again 125 ns
* apart from 0.125 us after SH falls
vena enas 0 pwl(0 0 {t0} 0 {t0+2n} {vdd})
venn enns 0 pwl(0 {vdd} {t0} {vdd} {t0+2n} 0)
vcla clas 0 pwl(0 {vdd} {t0+1.5u} {vdd} {t0+1.5u+2n} 0)
vcln clns 0 pwl(0 0 {t0+1.5u} 0 {t0+1.5u+2n} {vdd})
vrst rsts 0 pulse({vdd} 0 {w1} 2n 2n 2.75u {period})
vcds cdss 0 pulse({vdd} 0 {w1+0.125u} 2n 2n 2.75u {period})
vcdn cdns 0 pulse(0 {vdd} {w1+0.125u} 2n 2n 2.75u {period})
vsh shs 0 pulse({vdd} 0 {w1+2.625u} 2n 2n 0.375u {period})
vshn shns 0 pulse(0 {vdd} {w1+2.625u} 2n 2n 0.375u {period})
rena enas ena 1k
renn enns enn 1k
rcla clas clampa 1k
rcln clns clampn 1k
rrst rsts rsta 1k
rcds cdss cdsa 1k
rcdn cdns cdsn 1k
rsh shs sha 1k
rshn shns shn 1k

.include $ROOT/benches/common/frontend.inc

.options reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
set num_threads=1
save v(h1) v(h2) v(h3) v(h4)
echo "step_channel = 2"

* H of each window, 75 ns after SH falls; the times below repeat t0 (1 us) and period (7 us)
let windows = 8
let samples = vector(32)
let stop = 1e-6 + 5e-6 + 7*7e-6 + 2.8e-6

* step run, then the reference run; vectors made after a transient belong to
* its plot and vanish at the next one, so the loops keep theirs in the const plot
let run = 0
while run < 2
  setplot const
  if run > 0
    alterparam xstep = 0
    alterparam xref = 1
    reset
  end
  set stop_s = "$&stop"
  tran 5n $stop_s 0 50n
  set frame_plot = $curplot
  setplot const
  let k = 0
  while k < windows
    setplot const
    let when = 1e-6 + 5e-6 + k*7e-6 + 2.7e-6
    set when_s = "$&when"
    setplot $frame_plot

    * a failed measure keeps an earlier value, so each starts negative
    let sample1 = -1
    let sample2 = -1
    let sample3 = -1
    let sample4 = -1
    meas tran sample1 find v(h1) at=$when_s
    meas tran sample2 find v(h2) at=$when_s
    meas tran sample3 find v(h3) at=$when_s
    meas tran sample4 find v(h4) at=$when_s
    if sample1 < 0 | sample2 < 0 | sample3 < 0 | sample4 < 0
      echo "error: a measure of window $&k found no value"
      quit 1
    end
    setplot const
    let samples[4*k] = {$frame_plot}.sample1
    let samples[4*k + 1] = {$frame_plot}.sample2
    let samples[4*k + 2] = {$frame_plot}.sample3
    let samples[4*k + 3] = {$frame_plot}.sample4
    let k = k + 1
  end
  if run < 1
    let stepped = samples
  end
  let run = run + 1
end

* each window against the reference window, in uV so that echo's few digits resolve it
setplot const
let onsets = vector(8)
let onsets[0] = -0.5
let onsets[1] = -0.5
let onsets[2] = 0.375
let onsets[3] = 0.375
let onsets[4] = 1.625
let onsets[5] = 1.625
let onsets[6] = 2.375
let onsets[7] = 2.375
let k = 0
while k < windows
  let n = k + 1
  let size = 130*(1 - 2*(k - 2*floor(k/2)))
  let level = 130 - (size + 130)/2
  let onset = onsets[k]
  let r1 = samples[4*k]
  let r2 = samples[4*k + 1]
  let r3 = samples[4*k + 2]
  let r4 = samples[4*k + 3]
  let d1 = 1e6*(stepped[4*k] - r1)
  let d2 = 1e6*(stepped[4*k + 1] - r2)
  let d3 = 1e6*(stepped[4*k + 2] - r3)
  let d4 = 1e6*(stepped[4*k + 3] - r4)
  set frame = "$&n"
  echo "step{$frame}_us = $&onset"
  echo "step{$frame}_na = $&size"
  echo "ref{$frame}_na = $&level"
  echo "h1_ref{$frame}_v = $&r1"
  echo "h2_ref{$frame}_v = $&r2"
  echo "h3_ref{$frame}_v = $&r3"
  echo "h4_ref{$frame}_v = $&r4"
  echo "dh1_step{$frame}_uv = $&d1"
  echo "dh2_step{$frame}_uv = $&d2"
  echo "dh3_step{$frame}_uv = $&d3"
  echo "dh4_step{$frame}_uv = $&d4"
  let k = k + 1
end
.endc
.end
