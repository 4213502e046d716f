.subckt gomin rfin rfout en iref vdd vss
XLg    rfin  gin   gomin_coil  l=4.5n
XLd    vdd   drn   gomin_coil  l=5n
XCr1   rfin  vss   cparasitic  C=20f
XCr2   gin   vss   cparasitic  C=10f
XCr3   src   vss   cparasitic  C=10f
XCr4   drn   vss   cparasitic  C=20f
.ends gomin
