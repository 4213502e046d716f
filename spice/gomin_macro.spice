* ==============================================================================
* gomin_macro.spice    GOMIN macro top level and its routes
* ==============================================================================
.subckt gomin rfin rfout en byp iref vdd vss

* Lumped coils, outside the drawn core
XLg    rfin  gin   gomin_coil  l=5.4n
XLs    src   vss   gomin_coil  l=1.45n
XLd    vdd   drn   gomin_coil  l=4.7n

* Routes outside the drawn core, estimated at about 0.2 fF/um of TopMetal1
* run rfin to Lg, 100 um
XCr1   rfin  vss   cparasitic  C=20f
* run Lg to the core, 50 um
XCr2   gin   vss   cparasitic  C=10f
* run core to Ls, 50 um
XCr3   src   vss   cparasitic  C=10f
* run core to Ld and the buffer input, 100 um
XCr4   drn   vss   cparasitic  C=20f
* iref run from the core to the wake switches, 120 um
XCr5   iref  vss   cparasitic  C=25f

* Routes between the drawn leaves, estimated the same way
* casc from the wake block's driver to the core and the buffer's footer
XCr6   casc  vss   cparasitic  C=10f
* vbn from the wake block's switch to the buffer's sink
XCr7   vbn   vss   cparasitic  C=5f
* bon and bon_n from the wake block to the bypass block, 100 um each
XCr8   bon   vss   cparasitic  C=15f
XCr9   bon_n vss   cparasitic  C=15f
* rfout from the buffer to the macro's edge
XCr10  rfout vss   cparasitic  C=10f

* Leaf blocks
Xcore  gin   src   drn   casc  iref  vfilt gate  vdd   vss         gomin_core
Xwake  en    byp   iref  casc  vfilt gate  vbn   rfout bon   bon_n vdd   vss   gomin_wake
Xbuf   drn   rfout vbn   casc  vdd   vss                           gomin_buf
Xbyp   gin   drn   bon   bon_n vdd   vss                           gomin_byp

.ends gomin
