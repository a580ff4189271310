* ambientreadout: four-channel SBDI photodiode readout, top level
.subckt ambientreadout AVDD AVSS IBIAS IN1 IN2 IN3 IN4 VCOM EN CLAMP RST CDS SH SEL1 SEL2 SEL3 SEL4 DYRST OUT1 OUT2 OUT3 OUT4

* logic input buffers
Xphases AVDD AVSS EN CLAMP RST CDS SH SEL1 SEL2 SEL3 SEL4 DYRST ENA ENN CLAMPA CLAMPN RSTA RSTN CDSA CDSN SHA SHN
+ SELA1 SELA2 SELA3 SELA4 SELN1 SELN2 SELN3 SELN4 DYRSTA DYRSTN phases

* biases and detector common
Xbias AVDD AVSS IBIAS ENA ENN PBO VBPT VCN VATB bias
Xvcom AVDD AVSS IBIAS PBO ENA ENN CLAMPN VCOM VCLP1 VCLP2 VCLP3 VCLP4 GPARK VCP vcom

* front end
Xcore AVDD AVSS IN1 IN2 IN3 IN4 VCOM VCLP1 VCLP2 VCLP3 VCLP4 GPARK VCN VCP VBPT VATB
+ G1 G2 G3 G4 G1 G2 G3 G4 INT1 INT2 INT3 INT4 CLAMPA CLAMPN RSTA ENN sbdi_core

* CDS and output stages
Xcds1 AVDD AVSS INT1 CDSA CDSN SHA SHN PBO ENN H1 cds
Xcds2 AVDD AVSS INT2 CDSA CDSN SHA SHN PBO ENN H2 cds
Xcds3 AVDD AVSS INT3 CDSA CDSN SHA SHN PBO ENN H3 cds
Xcds4 AVDD AVSS INT4 CDSA CDSN SHA SHN PBO ENN H4 cds
Xout1 AVDD AVSS H1 SELA1 SELN1 DYRSTA PBO IBIAS OUT1 outstage
Xout2 AVDD AVSS H2 SELA2 SELN2 DYRSTA PBO IBIAS OUT2 outstage
Xout3 AVDD AVSS H3 SELA3 SELN3 DYRSTA PBO IBIAS OUT3 outstage
Xout4 AVDD AVSS H4 SELA4 SELN4 DYRSTA PBO IBIAS OUT4 outstage

* wire loads
XCvcom VCOM AVSS cparasitic c=50f
.ends ambientreadout
