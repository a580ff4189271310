* biases, front end and CDS of the four channels, loaded as in the readout
.include $ROOT/cells/sbdi_core.sp
vdd avdd 0 {vdd}
.include $ROOT/benches/common/blocks.inc
