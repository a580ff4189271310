* efficiency: injection efficiency at 5 nA after wake, with the dark and 2 nA frames
.csparam sampled=0
.options reltol=1e-5
.include $ROOT/benches/common/efficiency.inc
.end
