* Wire load, doubled
* Twice the nominal 0.15 fF on every local net, for the wire-load study
.param cwire=0.30f
