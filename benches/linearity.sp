* linearity: CDS output at 50, 75, 100, 120 and 130 nA after wake
.param iph1=50n gsh1=0.2u settled=0 rsthold=0
.param iph2=5n iph3=5n iph4=5n step2=0 tstep=6u t0=1u

.include $ROOT/benches/common/phases.inc
.include $ROOT/benches/common/detectors.inc
.include $ROOT/benches/common/frontend.inc

.options reltol=1e-4 abstol=1e-14 vntol=1e-8 method=gear
.control
set num_threads=1
save v(h1)

* 50 nA
alterparam iph1=50n
reset
tran 5n 9.2u
meas tran vh1 find v(h1) at=8.7u
echo "iph1_na = 50"
echo "vout1_v = $&vh1"

* 75 nA
alterparam iph1=75n
reset
tran 5n 9.2u
meas tran vh2 find v(h1) at=8.7u
echo "iph2_na = 75"
echo "vout2_v = $&vh2"

* 100 nA
alterparam iph1=100n
reset
tran 5n 9.2u
meas tran vh3 find v(h1) at=8.7u
echo "iph3_na = 100"
echo "vout3_v = $&vh3"

* 120 nA
alterparam iph1=120n
reset
tran 5n 9.2u
meas tran vh4 find v(h1) at=8.7u
echo "iph4_na = 120"
echo "vout4_v = $&vh4"

* 130 nA, full scale
alterparam iph1=130n
reset
tran 5n 9.2u
meas tran vh5 find v(h1) at=8.7u
echo "iph5_na = 130"
echo "vout5_v = $&vh5"
.endc
.end
