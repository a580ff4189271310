* supply: CDS outputs against a 10 mV AVDD step inside the integration window
.param iph1=5n gsh1=0.2u settled=0 rsthold=0
.param iph2=130n iph3=5n iph4=130n step2=0 tstep=6u t0=1u
.param tsupply=1 dsupply=0

.include $ROOT/benches/common/phases.inc
.include $ROOT/benches/common/detectors.inc

* readout on an AVDD that steps by dsupply at tsupply with 10 ns edges (1 s, past the run, in the steady frame)
.include $ROOT/cells/sbdi_core.sp
vdd avdd 0 pwl(0 {vdd} {tsupply} {vdd} {tsupply+10n} {vdd+dsupply})
.include $ROOT/benches/common/blocks.inc
.include $ROOT/benches/common/read.inc

.options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
set num_threads=1
save v(h1) v(h2) v(h3) v(h4) v(avdd)
echo "iph1_na = 5"
echo "iph2_na = 130"
echo "iph3_na = 5"
echo "iph4_na = 130"

* step frames: +10 and -10 mV at 0.375, 1.25 and 2.125 us after CDS falls (6.125 us)
* Vectors made after a transient belong to its plot and vanish at the next one,
* so the loop's own vectors are kept in the const plot.
let onsets = vector(6)
let onsets[0] = 0.375e-6
let onsets[1] = 1.25e-6
let onsets[2] = 2.125e-6
let onsets[3] = 0.375e-6
let onsets[4] = 1.25e-6
let onsets[5] = 2.125e-6
let sizes = vector(6)
let sizes[0] = 10e-3
let sizes[1] = 10e-3
let sizes[2] = 10e-3
let sizes[3] = -10e-3
let sizes[4] = -10e-3
let sizes[5] = -10e-3
let k = 0

* reference frame, steady AVDD
tran 5n 9.2u 0 20n
meas tran r1 find v(h1) at=8.7u
meas tran r2 find v(h2) at=8.7u
meas tran r3 find v(h3) at=8.7u
meas tran r4 find v(h4) at=8.7u
echo "h1_ref_v = $&r1"
echo "h2_ref_v = $&r2"
echo "h3_ref_v = $&r3"
echo "h4_ref_v = $&r4"
set reference = $curplot

while k < 6
  setplot const
  let when = 6.125e-6 + onsets[k]
  let size = sizes[k]
  let before_time = when - 20e-9
  let onset_us = 1e6*onsets[k]
  let n = k + 1
  set when_s = "$&when"
  set size_s = "$&size"
  set before_s = "$&before_time"
  set onset_s = "$&onset_us"
  set frame = "$&n"
  alterparam tsupply = $when_s
  alterparam dsupply = $size_s
  reset
  tran 5n 9.2u 0 20n

  * a failed measure keeps an earlier value, so each starts negative
  let s1 = -1
  let s2 = -1
  let s3 = -1
  let s4 = -1
  let before = -1
  let after = -1
  meas tran s1 find v(h1) at=8.7u
  meas tran s2 find v(h2) at=8.7u
  meas tran s3 find v(h3) at=8.7u
  meas tran s4 find v(h4) at=8.7u
  meas tran before find v(avdd) at=$before_s
  meas tran after find v(avdd) at=8.7u
  if s1 < 0 | s2 < 0 | s3 < 0 | s4 < 0 | before < 0 | after < 0
    echo "error: a measure of step frame $frame found no value"
    quit 1
  end

  * changes against the reference frame, in uV so that echo's few digits resolve them
  let step_mv = 1000*(after - before)
  let d1 = 1e6*(s1 - {$reference}.r1)
  let d2 = 1e6*(s2 - {$reference}.r2)
  let d3 = 1e6*(s3 - {$reference}.r3)
  let d4 = 1e6*(s4 - {$reference}.r4)
  echo "step{$frame}_us = $onset_s"
  echo "step{$frame}_mv = $&step_mv"
  echo "dh1_step{$frame}_uv = $&d1"
  echo "dh2_step{$frame}_uv = $&d2"
  echo "dh3_step{$frame}_uv = $&d3"
  echo "dh4_step{$frame}_uv = $&d4"

  setplot const
  let k = k + 1
end
.endc
.end
