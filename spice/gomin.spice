* ==============================================================================
* gomin.spice    GOMIN macro top level, leaves and coils
* ==============================================================================
.include gomin_coil.spice
.include gomin_core.spice
.include ../build/xschem/gomin_wake.spice
.include ../build/xschem/gomin_buf.spice

.subckt gomin rfin rfout en iref vdd vss

* Lumped coils, outside the drawn core
XLg    rfin  gin   gomin_coil  l=4.5n
XLs    src   vss   gomin_coil  l=1.45n
XLd    vdd   drn   gomin_coil  l=5n

* Leaf blocks
Xcore  gin   src   drn   casc  iref  vfilt gate  vdd   vss         gomin_core
Xwake  en    iref  casc  vfilt gate  vbn   rfout vdd   vss         gomin_wake
Xbuf   drn   rfout vbn   casc  vdd   vss                           gomin_buf

.ends gomin
