* sbdi_core: shared reference half and four channels
* GAk and Gk are joined outside, so the loop bench can break each channel's loop
.subckt sbdi_core AVDD AVSS IN1 IN2 IN3 IN4 VCOM VCLP1 VCLP2 VCLP3 VCLP4 GPARK VCN VCP VBPT VATB
+ GA1 GA2 GA3 GA4 G1 G2 G3 G4 INT1 INT2 INT3 INT4 CLAMPA CLAMPN RSTA ENN
Xref AVDD AVSS VCOM CS CG VCN VCP VBPT ENN refhalf
Xch1 AVDD AVSS IN1 VCOM VCLP1 GPARK CS CG VCN VCP VBPT VATB GA1 G1 INT1 CLAMPA CLAMPN RSTA frontend
Xch2 AVDD AVSS IN2 VCOM VCLP2 GPARK CS CG VCN VCP VBPT VATB GA2 G2 INT2 CLAMPA CLAMPN RSTA frontend
Xch3 AVDD AVSS IN3 VCOM VCLP3 GPARK CS CG VCN VCP VBPT VATB GA3 G3 INT3 CLAMPA CLAMPN RSTA frontend
Xch4 AVDD AVSS IN4 VCOM VCLP4 GPARK CS CG VCN VCP VBPT VATB GA4 G4 INT4 CLAMPA CLAMPN RSTA frontend
.ends sbdi_core
