* efficiency_mismatch: injection efficiency at 5 nA after wake, for the mismatch samples

* Only eta_pct, the one figure that the sampled row reads, is computed here,
* without the dark and 2 nA frames, at reltol 1e-4 and a 20 ns maximum step in
* the settled frames; the design notes compare it with the efficiency bench.
.csparam sampled=1
.options reltol=1e-4
.include $ROOT/benches/common/efficiency.inc
.end
