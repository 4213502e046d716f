* GOMIN model in bypass, gain and match into the mixer load
* ==============================================================================
* byp.sp    Model bypass gain and S11 into 200 fF, byp = 1
* ==============================================================================
.include gomin_fit.spice
.param vdd=1.2

* supply, 50 ohm port and the mixer load
Vdd    vdd    0      {vdd}
Vsrc   src    0      dc 0 ac 1
Rsrc   src    rfin   50 noisy=0
Cload  rfout  0      200f

Nmodel rfin   rfout  vdd    0      gomin_fit_byp

.control
set num_threads=1
ac lin 51 2.0e9 3.0e9
let gain_re = real(v(rfout))
let gain_im = imag(v(rfout))
let reflection_re = real(2*v(rfin)-1)
let reflection_im = imag(2*v(rfin)-1)
set wr_singlescale
set wr_vecnames
wrdata model_byp.txt gain_re gain_im reflection_re reflection_im
.endc
.end
