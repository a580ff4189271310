* biases, front end, CDS and output stages of the four channels, loaded as in the readout
.include $ROOT/cells/sbdi_core.sp
vdd avdd 0 {vdd}
.include $ROOT/benches/common/blocks.inc
.include $ROOT/benches/common/read.inc
