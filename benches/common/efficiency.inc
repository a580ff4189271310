* efficiency frames on channel 1; the including deck sets sampled and reltol
.param iph1=5n gsh1=0.2u settled=0 rsthold=0
.param iph2=0 iph3=0 iph4=0 step2=0 tstep=6u t0=1u

.include $ROOT/benches/common/phases.inc

.include $ROOT/benches/common/detectors.inc

* readout
.include $ROOT/benches/common/frontend.inc

* copy of Cint, ramped at 1 V/us over INT's range before EN rises: its current gives Cint at this corner
vcref cref 0 pwl(0 0 0.2u 0 0.4u 0.2)
xcref cref crefs cap_cmim w=36.5u l=36.5u
vcrefs crefs 0 0

.options abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
set num_threads=1

save v(h1) v(g1) v(int1) v(in1) v(vcom) v(cdsa) v(sha) i(vcrefs) @i1[current]

* spec frame: after wake, 5 nA, shunt
tran 5n 9.2u 0 20n
meas tran v1 find v(h1) at=8.7u
set v1_s = "$&v1"
meas tran g1wake find v(g1) at=6.125u
set g1wake_s = "$&g1wake"
meas tran g1end find v(g1) at=8.6u
set g1end_s = "$&g1end"

* integration window, CDS falling to SH falling
let half = vecmax(v(cdsa))/2
meas tran t_cds_fall when v(cdsa)=$&half fall=1
meas tran t_sh_fall when v(sha)=$&half fall=1
meas tran int_start find v(int1) at=$&t_cds_fall
meas tran int_end find v(int1) at=$&t_sh_fall
meas tran iph_avg avg @i1[current] from=$&t_cds_fall to=$&t_sh_fall
let vos_window = v(in1) - v(vcom)
meas tran vos_avg avg vos_window from=$&t_cds_fall to=$&t_sh_fall
meas tran i_cref avg i(vcrefs) from=0.25u to=0.35u
let tint = t_sh_fall - t_cds_fall
let cint = i_cref/1e6
let eta_int = 100*cint*(int_end - int_start)/(iph_avg*tint)
let ioffset = 1e12*vos_avg/5e6
set tint_s = "$&tint"
set cint_s = "$&cint"
set eta_int_s = "$&eta_int"
set ioffset_s = "$&ioffset"

if sampled < 0.5
* dark frame: after wake, 0 nA, shunt
  alterparam iph1=0
  reset
  tran 5n 9.2u 0 20n
  meas tran vd find v(h1) at=8.7u
  set vd_s = "$&vd"

* 2 nA frame: after wake, shunt
  alterparam iph1=2n
  reset
  tran 5n 9.2u 0 20n
  meas tran v2 find v(h1) at=8.7u
  set v2_s = "$&v2"
end

* zero-charge frame: 5 nA, RST held
alterparam iph1=5n
alterparam rsthold=1
reset
tran 5n 9.2u 0 20n
meas tran vz find v(h1) at=8.7u
set vz_s = "$&vz"

* settled frames without the shunt, the loop 14.7 us at rest before RST falls
* The sampled run takes a 20 ns maximum step here; the 10 ns one is for a
* mismatch sample at slow_cold that stopped at RST falling at reltol 1e-5.
set settled_step = 10n
if sampled > 0.5
  set settled_step = 20n
end
alterparam rsthold=0
alterparam settled=1
alterparam t0=15u
alterparam gsh1=0
reset
tran 5n 23.2u 0 $settled_step
meas tran v5 find v(h1) at=22.7u
set v5_s = "$&v5"
let half = vecmax(v(cdsa))/2
meas tran t_cds5 when v(cdsa)=$&half fall=1
meas tran t_sh5 when v(sha)=$&half fall=1
meas tran start5 find v(int1) at=$&t_cds5
meas tran end5 find v(int1) at=$&t_sh5
let ramp5 = end5 - start5
set ramp5_s = "$&ramp5"
alterparam iph1=10n
reset
tran 5n 23.2u 0 $settled_step
meas tran v10 find v(h1) at=22.7u
set v10_s = "$&v10"
let half = vecmax(v(cdsa))/2
meas tran t_cds10 when v(cdsa)=$&half fall=1
meas tran t_sh10 when v(sha)=$&half fall=1
meas tran start10 find v(int1) at=$&t_cds10
meas tran end10 find v(int1) at=$&t_sh10
let ramp10 = end10 - start10

* figures
* The dark charge is the input charge that moves the settled chain as far. The
* node capacitance is what the settled 5 nA step charges on INT over the window
* (Cint, wire loads, junctions, and Ccds in series with X and H), and
* eta_node_pct is the window's charge on INT against it. eta2_pct is the
* dark-subtracted 2 nA frame against the settled 5 nA step scaled to 2 nA.
let eta = 100*($v1_s - $vz_s)/($v10_s - $v5_s)
echo "eta_pct = $&eta"
echo "v1_v = $v1_s"
echo "vz_v = $vz_s"
echo "v5_v = $v5_s"
echo "v10_v = $v10_s"
if sampled < 0.5
  let eta2 = 100*($v2_s - $vd_s)/(($v10_s - $v5_s)*2/5)
  let dark = 100*($vd_s - $vz_s)/($v10_s - $v5_s)
* the settled frames step by 5 nA, whatever iph1 the spec frame ran at
  let step = 5e-9
  let creep = 1e15*($vd_s - $vz_s)/($v10_s - $v5_s)*step*$tint_s
  let cnode_pf = 1e12*step*(t_sh10 - t_cds10)/(ramp10 - $ramp5_s)
  let eta_node = $eta_int_s*cnode_pf/(1e12*$cint_s)
  let gdist = 1000*($g1wake_s - $g1end_s)
  let tint_us = 1e6*$tint_s
  let cint_pf = 1e12*$cint_s
  echo "eta_int_pct = $eta_int_s"
  echo "eta_node_pct = $&eta_node"
  echo "eta2_pct = $&eta2"
  echo "dark_pct = $&dark"
  echo "creep_fc = $&creep"
  echo "ioffset_pa = $ioffset_s"
  echo "cint_pf = $&cint_pf"
  echo "cnode_pf = $&cnode_pf"
  echo "tint_us = $&tint_us"
  echo "g_dist_mv = $&gdist"
  echo "vd_v = $vd_s"
  echo "v2_v = $v2_s"
end
.endc
