* ==============================================================================
* gomin_core.spice    Drawn core, stage and bias mirror
* ==============================================================================
.include ../build/xschem/gomin_lna.spice
.include ../build/xschem/gomin_bias.spice

.subckt gomin_core gin src drn casc iref vfilt gate vdd vss
Xlna   gin   gate  casc  src   drn   vdd   vss   gomin_lna
Xbias  iref  casc  vfilt gate  vss               gomin_bias
.ends gomin_core
