* gomin gain, input match and stability
* ==============================================================================
* sp.sp    Gain, S11 and Rollett K of the macro
* ==============================================================================
.include ../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu

* Z matrix points a decade. K dips sharply near the input resonance, and 20
* a decade read its least value up to 18% high. Doubling 160 to 320 moves it
* under 0.4%.
.param k_decade=160
.csparam k_points={k_decade}

* supply, reference and enable
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u
Ven    enp    0      {vdd}
Ren    enp    en     1k

* bypass select, low for the amplifier; a bypass row sets bypass=1
.param bypass=0
Vbyp   bypp   0      {bypass*vdd}
Rbyp   bypp   byp    1k

* 50 ohm port and the mixer load
Vsrc   src    0      dc 0 ac 1
Rsrc   src    rfin   50
Cload  rfout  0      200f

* current drives for the Z matrix, open during the gain run
Iport1 0      rfin   dc 0 ac 0
Iport2 0      rfout  dc 0 ac 0

Xdut   rfin   rfout  en     byp    iref   vdd    0      gomin

.control
set num_threads=1

* gain and match, incident wave is half the 1 V EMF
ac lin 81 2.40e9 2.48e9
let gain = db(v(rfout)/0.5)
let s11 = db(2*v(rfin)-1)
meas ac gain_db find gain at=2.44e9
meas ac s11_db max s11 from=2.40e9 to=2.48e9

* the gain's three parts: incident wave to gin, gin to drn, drn to rfout
let gin_step = db(v(xdut.gin)/0.5)
let path = db(v(xdut.drn)/v(xdut.gin))
let follower = db(v(rfout)/v(xdut.drn))
meas ac gin_step_db find gin_step at=2.44e9
meas ac path_db find path at=2.44e9
meas ac follower_db find follower at=2.44e9

* Z matrix with the port source silent
alter @vsrc[acmag] = 0
alter @iport1[acmag] = 1
ac dec $&k_points 0.1e9 10e9
alter @iport1[acmag] = 0
alter @iport2[acmag] = 1
ac dec $&k_points 0.1e9 10e9

let re_z11 = real(ac2.v(rfin))
let im_z11 = imag(ac2.v(rfin))
let re_z21 = real(ac2.v(rfout))
let im_z21 = imag(ac2.v(rfout))
let re_z12 = real(ac3.v(rfin))
let im_z12 = imag(ac3.v(rfin))
let re_z22 = real(ac3.v(rfout))
let im_z22 = imag(ac3.v(rfout))
set wr_singlescale
set wr_vecnames
wrdata zparams.txt re_z11 im_z11 re_z21 im_z21 re_z12 im_z12 re_z22 im_z22

* input match from 2.0 to 3.0 GHz, for the frequency of its null
alter @iport2[acmag] = 0
alter @vsrc[acmag] = 1
ac lin 201 2.0e9 3.0e9
let s11_wide = db(2*v(rfin)-1)
meas ac s11_null_hz min_at s11_wide from=2.0e9 to=3.0e9
let s11_null_ghz = s11_null_hz/1e9
print s11_null_ghz

* match and gain over the same sweep, for the datasheet curves
let gain_wide = db(v(rfout)/0.5)
wrdata sweep.txt s11_wide gain_wide
.endc
.end
