* gomin_byp two-port between gin and drn, on and off
* ==============================================================================
* byp.sp    Y parameters of the bypass block, 1 to 4 GHz, in both states
* ==============================================================================
.include ../../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu
.csparam vdd_dc={vdd}

* supply
Vdd    vdd    0      {vdd}

* ports at the macro's bias: gin at 0 V through Lg's DC path to the stage's
* bias network, drn at vdd through Ld
Vgin   gin    0      dc 0 ac 0
Vdrn   drn    0      dc {vdd} ac 0

* switch gates, bypass on to start: bon at vdd and bon_n at 0
Vbon   bon    0      {vdd}
Vbonn  bon_n  0      0

Xbyp   gin    drn    bon    bon_n  vdd    0      gomin_byp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let omega = 2*pi*2.44e9

* closed, gin driven, then drn driven
op
alter @vgin[acmag] = 1
ac lin 151 1e9 4e9
alter @vgin[acmag] = 0
alter @vdrn[acmag] = 1
ac lin 151 1e9 4e9
alter @vdrn[acmag] = 0
let y11_re = real(-ac1.vgin#branch)
let y11_im = imag(-ac1.vgin#branch)
let y21_re = real(-ac1.vdrn#branch)
let y21_im = imag(-ac1.vdrn#branch)
let y12_re = real(-ac2.vgin#branch)
let y12_im = imag(-ac2.vgin#branch)
let y22_re = real(-ac2.vdrn#branch)
let y22_im = imag(-ac2.vdrn#branch)
wrdata byp_on.txt y11_re y11_im y21_re y21_im y12_re y12_im y22_re y22_im

* series path and drn shunt of the on state at 2.44 GHz
let path_re = real(1/(ac2.vgin#branch))
let path_im = imag(1/(ac2.vgin#branch))
let shunt_g = real(-ac2.vdrn#branch - ac2.vgin#branch)
meas ac path_ohm find path_re at=2.44e9
meas ac path_x_ohm find path_im at=2.44e9
meas ac drn_shunt_g find shunt_g at=2.44e9
let drn_shunt_ohm = 1/drn_shunt_g
print drn_shunt_ohm

* open, bon at 0 and bon_n at vdd
alter @vbon[dc] = 0
alter @vbonn[dc] = $&vdd_dc
op
alter @vgin[acmag] = 1
ac lin 151 1e9 4e9
alter @vgin[acmag] = 0
alter @vdrn[acmag] = 1
ac lin 151 1e9 4e9
alter @vdrn[acmag] = 0
let y11_re = real(-ac3.vgin#branch)
let y11_im = imag(-ac3.vgin#branch)
let y21_re = real(-ac3.vdrn#branch)
let y21_im = imag(-ac3.vdrn#branch)
let y12_re = real(-ac4.vgin#branch)
let y12_im = imag(-ac4.vgin#branch)
let y22_re = real(-ac4.vdrn#branch)
let y22_im = imag(-ac4.vdrn#branch)
wrdata byp_off.txt y11_re y11_im y21_re y21_im y12_re y12_im y22_re y22_im

* off-state loading at 2.44 GHz, each port with the other at AC ground
let gin_off_c = imag(-ac3.vgin#branch)/(2*pi*frequency)*1e15
let drn_off_c = imag(-ac4.vdrn#branch)/(2*pi*frequency)*1e15
let path_off_c = imag(ac4.vgin#branch)/(2*pi*frequency)*1e15
meas ac gin_off_ff find gin_off_c at=2.44e9
meas ac drn_off_ff find drn_off_c at=2.44e9
meas ac path_off_ff find path_off_c at=2.44e9
.endc
.end
