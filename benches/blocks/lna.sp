* gomin_core gate of the M1 array and stack node
* ==============================================================================
* lna.sp    Gate Re(Z11), Cgg and stack node capacitance
* ==============================================================================
.include ../../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu

* noise tool's R_G for the chosen array, IC sweep record section 4
.csparam rg_tool=1.447

* copy of Cex, which sits across the M1 gates, to take it out of Y11
.param cex_w=12.87e-6 cex_l=12.87e-6
Vcopy  copy   0      dc 0 ac 1
Xcex   copy   0      cap_cmim w={cex_w} l={cex_l}

* supply, cascode and reference as in operation
Vdd    vdd    0      {vdd}
Vcasc  casc   0      {vdd}
Iref   vdd    iref   100u

* gate drive, gin open at RF, source grounded, drain tank as in operation
Vgate  drive  0      dc 0 ac 1
Cdrive drive  gate   1
Rgin   gin    0      1g
XLd    vdd    drn    gomin_coil l=4.7n

* vfilt follows the gate drive, so Rb carries no AC current
Vboot  boot   0      dc 0 ac 1
Cboot  boot   vfilt  1

Xcore  gin    0      drn    casc   iref   vfilt  gate   vdd    0      gomin_core

* test current into the stack node, off during the gate run
Istack 0      xcore.xlna.stack dc 0 ac 0

* bare copy of the M1 array, drain at AC ground, as the noise tool sees it
Varray adrive 0      dc 0 ac 1
Carray adrive agate  1
Radc   gate   agate 1meg
Vadrn  adrain 0      0.55
Xarray adrain agate m1copy

* 60 one-finger units as 15 groups of 4, each its own instance
.subckt m1unit4 d g
XU1    d      g      0      0      sg13_lv_nmos w=8u l=0.13u ng=1 rfmode=1
XU2    d      g      0      0      sg13_lv_nmos w=8u l=0.13u ng=1 rfmode=1
XU3    d      g      0      0      sg13_lv_nmos w=8u l=0.13u ng=1 rfmode=1
XU4    d      g      0      0      sg13_lv_nmos w=8u l=0.13u ng=1 rfmode=1
.ends m1unit4
.subckt m1copy d g
XG1    d g m1unit4
XG2    d g m1unit4
XG3    d g m1unit4
XG4    d g m1unit4
XG5    d g m1unit4
XG6    d g m1unit4
XG7    d g m1unit4
XG8    d g m1unit4
XG9    d g m1unit4
XG10   d g m1unit4
XG11   d g m1unit4
XG12   d g m1unit4
XG13   d g m1unit4
XG14   d g m1unit4
XG15   d g m1unit4
.ends m1copy

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let y11 = i(vcopy) - i(vgate)
let rg_circuit_ohm = real(1/y11)
let cgg_circuit_ff = imag(y11)/(2*pi*2.44e9)*1e15
let yarray = -i(varray)
let rg_array_ohm = real(1/yarray)
let cgg_array_ff = imag(yarray)/(2*pi*2.44e9)*1e15
let rg_error_pct = 100*(rg_array_ohm - rg_tool)/rg_tool

print rg_circuit_ohm
print cgg_circuit_ff
print rg_array_ohm
print cgg_array_ff
print rg_error_pct

* stack node admittance with the gate at AC ground
alter @vgate[acmag] = 0
alter @vboot[acmag] = 0
alter @vcopy[acmag] = 0
alter @varray[acmag] = 0
alter @istack[acmag] = 1
ac lin 1 2.44e9 2.44e9
let ystack = 1/v(xcore.xlna.stack)
let stack_cap_ff = imag(ystack)/(2*pi*2.44e9)*1e15
print stack_cap_ff
.endc
.end
