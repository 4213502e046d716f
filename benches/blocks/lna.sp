* gomin_lna gate resistance of the M1 array
* ==============================================================================
* lna.sp    Re(Z11) of the M1 array against the tool's R_G
* ==============================================================================
.include ../../spice/gomin.spice
.param vdd=1.2

* noise tool's R_G for the chosen array, from the IC sweep record
.param rg_tool=3.0

* copy of what sits across the M1 gates: Cex, gate wiring, Cb into gin wiring
.param cex_w=21.4e-6 cex_l=21.4e-6
Vcopy  copy   0      dc 0 ac 1
Xcex   copy   0      cap_cmim w={cex_w} l={cex_l}
Xwire  copy   0      cparasitic C=30f

* supply, cascode and bias as in operation
Vdd    vdd    0      {vdd}
Vcasc  casc   0      {vdd}
Iref   vdd    iref   100u
Xbias  iref   casc   vfilt  gate_dc 0      gomin_bias
Rdc    gate_dc gate  1meg

* gate drive, gin open at RF, source and drain tank as in operation
Vgate  drive  0      dc 0 ac 1
Cdrive drive  gate   1
Rgin   gin    0      1g
XLd    vdd    drn    gomin_coil l=5n

Xlna   gin    gate   casc   0      drn    vdd    0      gomin_lna

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let y11 = i(vcopy) - i(vgate)
let rg_ohm = real(1/y11)
let cgg_ff = imag(y11)/(2*pi*2.44e9)*1e15
let rg_error_pct = 100*(rg_ohm - rg_tool)/rg_tool
print rg_ohm
print cgg_ff
print rg_error_pct
.endc
.end
