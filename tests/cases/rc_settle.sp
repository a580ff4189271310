rc steps for the settling measurement, tau = 1 ns

* Each slot's strobe is high from 10 ns until 160 ns (a 50 ns read held for
* 100 ns more). SEL rises at 20 ns, and the slot then steps through 1 kOhm into
* 1 pF. Two levels of hierarchy, so the columns are v(xone.adc1) and so on.
.subckt slot adc adcg sel final=0.55
vstep in 0 pwl(0 0 20n 0 20.001n {final})
r1 in adc 1k
c1 adc 0 1p
vstrobe adcg 0 pwl(0 0 9n 0 11n 1.2 160n 1.2 162n 0)
vsel sel 0 pwl(0 0 19n 0 21n 1.2)
.ends

.subckt rate final1=0.55 final2=0.55 final3=0.55 final4=0.55
x1 adc1 adcg1 sel1 slot final={final1}
x2 adc2 adcg2 sel2 slot final={final2}
x3 adc3 adcg3 sel3 slot final={final3}
x4 adc4 adcg4 sel4 slot final={final4}
.ends

* 1 MHz: every slot at one level; 2 MHz: full scale and zero in turn
xone rate
xtwo rate final2=0.4 final4=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 180n 0 10p
wrdata read_1mhz_1.txt v(xone.adc1) v(xone.adcg1) v(xone.sel1)
wrdata read_1mhz_2.txt v(xone.adc2) v(xone.adcg2) v(xone.sel2)
wrdata read_1mhz_3.txt v(xone.adc3) v(xone.adcg3) v(xone.sel3)
wrdata read_1mhz_4.txt v(xone.adc4) v(xone.adcg4) v(xone.sel4)
wrdata read_2mhz_1.txt v(xtwo.adc1) v(xtwo.adcg1) v(xtwo.sel1)
wrdata read_2mhz_2.txt v(xtwo.adc2) v(xtwo.adcg2) v(xtwo.sel2)
wrdata read_2mhz_3.txt v(xtwo.adc3) v(xtwo.adcg3) v(xtwo.sel3)
wrdata read_2mhz_4.txt v(xtwo.adc4) v(xtwo.adcg4) v(xtwo.sel4)
echo "hold_ns = 100"
echo "iph1_1mhz_na = 50"
echo "iph2_1mhz_na = 50"
echo "iph3_1mhz_na = 50"
echo "iph4_1mhz_na = 50"
echo "iph1_2mhz_na = 130"
echo "iph2_2mhz_na = 0"
echo "iph3_2mhz_na = 130"
echo "iph4_2mhz_na = 0"
.endc
.end
