* biases, front end, CDS and output stages of the four channels on AVDD, which the including deck drives
ibias avdd ibias 1u
xbias avdd 0 ibias ena enn pbo vbpt vcn vatb bias
xvcom avdd 0 ibias pbo ena enn clampn vcom vclp1 vclp2 vclp3 vclp4 gpark vcp vcom
xcore avdd 0 in1 in2 in3 in4 vcom vclp1 vclp2 vclp3 vclp4 gpark vcn vcp vbpt vatb
+ g1 g2 g3 g4 g1 g2 g3 g4 int1 int2 int3 int4 clampa clampn rsta enn sbdi_core
xcds1 avdd 0 int1 cdsa cdsn sha shn pbo enn h1 cds
xcds2 avdd 0 int2 cdsa cdsn sha shn pbo enn h2 cds
xcds3 avdd 0 int3 cdsa cdsn sha shn pbo enn h3 cds
xcds4 avdd 0 int4 cdsa cdsn sha shn pbo enn h4 cds
xout1 avdd 0 h1 sela1 seln1 dyrsta pbo ibias out1 outstage
xout2 avdd 0 h2 sela2 seln2 dyrsta pbo ibias out2 outstage
xout3 avdd 0 h3 sela3 seln3 dyrsta pbo ibias out3 outstage
xout4 avdd 0 h4 sela4 seln4 dyrsta pbo ibias out4 outstage
