Settling of the read path: every slot at 1 and 2 MHz on the whole readout

* Settled frames, so that the 0 nA reads that give full scale carry no creep
* from the wake.
.param iph1=50n iph2=50n iph3=50n iph4=50n gsh1=0.2u settled=1 rsthold=0
.param step2=0 tstep=6u t0=0.5u

.include $ROOT/cells/sbdi_core.sp
.include $ROOT/cells/ambientreadout.sp
.include $ROOT/benches/common/logic.inc
.include $ROOT/benches/common/detectors.inc

* supplies and bias
vdd avdd 0 {vdd}
ibias avdd ibias 1u

* readout, its phase buffers included
xdut avdd 0 ibias in1 in2 in3 in4 vcom en clamp rst cds sh sel1 sel2 sel3 sel4 dyrst
+ out1 out2 out3 out4 ambientreadout

* ADC strobes, true and complement
vadc1 adcs1 0 pwl(0 0 {ts1+tadc} 0 {ts1+tadc+2n} {vdd} {ts1+tsample+hold1} {vdd} {ts1+tsample+hold1+2n} 0)
vadc2 adcs2 0 pwl(0 0 {ts2+tadc} 0 {ts2+tadc+2n} {vdd} {ts2+tsample+hold2} {vdd} {ts2+tsample+hold2+2n} 0)
vadc3 adcs3 0 pwl(0 0 {ts3+tadc} 0 {ts3+tadc+2n} {vdd} {ts3+tsample+hold3} {vdd} {ts3+tsample+hold3+2n} 0)
vadc4 adcs4 0 pwl(0 0 {ts4+tadc} 0 {ts4+tadc+2n} {vdd} {ts4+tsample+hold4} {vdd} {ts4+tsample+hold4+2n} 0)
vadcn1 adcns1 0 pwl(0 {vdd} {ts1+tadc} {vdd} {ts1+tadc+2n} 0 {ts1+tsample+hold1} 0 {ts1+tsample+hold1+2n} {vdd})
vadcn2 adcns2 0 pwl(0 {vdd} {ts2+tadc} {vdd} {ts2+tadc+2n} 0 {ts2+tsample+hold2} 0 {ts2+tsample+hold2+2n} {vdd})
vadcn3 adcns3 0 pwl(0 {vdd} {ts3+tadc} {vdd} {ts3+tadc+2n} 0 {ts3+tsample+hold3} 0 {ts3+tsample+hold3+2n} {vdd})
vadcn4 adcns4 0 pwl(0 {vdd} {ts4+tadc} {vdd} {ts4+tadc+2n} 0 {ts4+tsample+hold4} 0 {ts4+tsample+hold4+2n} {vdd})
radc1 adcs1 adcg1 1k
radc2 adcs2 adcg2 1k
radc3 adcs3 adcg3 1k
radc4 adcs4 adcg4 1k
radcn1 adcns1 adcgn1 1k
radcn2 adcns2 adcgn2 1k
radcn3 adcns3 adcgn3 1k
radcn4 adcns4 adcgn4 1k

* ADC input switches and sampling capacitors, empty before the read
xmadn1 out1 adcg1 adc1 0 sg13_lv_nmos w=6u l=0.13u ng=2
xmadp1 out1 adcgn1 adc1 avdd sg13_lv_pmos w=12u l=0.13u ng=2
cadc1 adc1 0 1p
xmadn2 out2 adcg2 adc2 0 sg13_lv_nmos w=6u l=0.13u ng=2
xmadp2 out2 adcgn2 adc2 avdd sg13_lv_pmos w=12u l=0.13u ng=2
cadc2 adc2 0 1p
xmadn3 out3 adcg3 adc3 0 sg13_lv_nmos w=6u l=0.13u ng=2
xmadp3 out3 adcgn3 adc3 avdd sg13_lv_pmos w=12u l=0.13u ng=2
cadc3 adc3 0 1p
xmadn4 out4 adcg4 adc4 0 sg13_lv_nmos w=6u l=0.13u ng=2
xmadp4 out4 adcgn4 adc4 avdd sg13_lv_pmos w=12u l=0.13u ng=2
cadc4 adc4 0 1p
.ic v(adc1)=0 v(adc2)=0 v(adc3)=0 v(adc4)=0

.options reltol=1e-4 vntol=1e-6 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set txt = ".txt"
save v(adc1) v(adc2) v(adc3) v(adc4) v(adcg1) v(adcg2) v(adcg3) v(adcg4) v(sel1) v(sel2) v(sel3) v(sel4)

* EN falls at t0 + 7.75 us and slot 1 starts one step later, as in the frame
alterparam tdown=8.25u
alterparam tread=8.375u
alterparam thold=4u
echo "hold_ns = 4000"

* 1 MHz: slots of eight 125 ns steps, every channel at 50 nA
* As in the sequencer, the ADC switch closes with DYRST at the start of the
* slot and opens at 750 ns, and SEL is high from 125 to 875 ns. The settling
* times count from SEL rising, where the read current turns on, because the
* switch is closed while DYRST discharges OUT. Run k holds slot k for 4 us, so
* it also holds the slot's sample at the normal time; scripts/measure.py
* compares the two.
echo "iph1_1mhz_na = 50"
echo "iph2_1mhz_na = 50"
echo "iph3_1mhz_na = 50"
echo "iph4_1mhz_na = 50"
foreach k 1 2 3 4
  alterparam held=$k
  reset
  let tstop = 8.375e-6 + ($k - 1) * 1e-6 + 0.75e-6 + 4e-6 + 50e-9
  set tstop = "$&tstop"
  tran 2n $tstop 0 10n
  set file = "read_1mhz_$k$txt"
  wrdata $file v(adc$k) v(adcg$k) v(sel$k)
end

* 2 MHz: slots of four 125 ns steps on the same pattern
* DYRST and the strobe start with the slot and SEL rises after the first step.
* The strobe opens after the third step and SEL falls half a step later.
* Channels 1 and 3 read full scale and 2 and 4 read zero, which gives full scale.
alterparam tslot=0.5u
alterparam tdesel=437.5n
alterparam tsample=375n
alterparam iph1=130n
alterparam iph2=0
alterparam iph3=130n
alterparam iph4=0
echo "iph1_2mhz_na = 130"
echo "iph2_2mhz_na = 0"
echo "iph3_2mhz_na = 130"
echo "iph4_2mhz_na = 0"
foreach k 1 2 3 4
  alterparam held=$k
  reset
  let tstop = 8.375e-6 + ($k - 1) * 0.5e-6 + 0.375e-6 + 4e-6 + 50e-9
  set tstop = "$&tstop"
  tran 2n $tstop 0 10n
  set file = "read_2mhz_$k$txt"
  wrdata $file v(adc$k) v(adcg$k) v(sel$k)
end
.endc
.end
