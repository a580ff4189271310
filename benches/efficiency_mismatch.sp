* efficiency_mismatch: injection efficiency at 5 nA after wake, for the mismatch samples

* Only eta_pct, the one figure that the sampled row reads, is computed here,
* without the dark and 2 nA frames. reltol 1e-4 moved eta_pct at tt by 0.02
* points against the 1e-5 of the efficiency bench (design notes).
.csparam sampled=1
.options reltol=1e-4
.include $ROOT/benches/common/efficiency.inc
.end
