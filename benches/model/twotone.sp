* GOMIN model two-tone run at 2.44 and 2.441 GHz
* ==============================================================================
* twotone.sp    Model output under two equal tones
* ==============================================================================
.include gomin_fit.spice
.include tone.spice

* supply, two tones in series through the 50 ohm port, mixer load
Vdd    vdd    0      1.2
Vtone1 tone   0      dc 0 sin(0 {emf1} 2.44e9)
Vtone2 src    tone   dc 0 sin(0 {emf2} 2.441e9)
Rsrc   src    rfin   50
Cload  rfout  0      200f

Nmodel rfin   rfout  vdd    0      gomin_fit

* Tight tolerances, because the third-order products sit 40 to 60 dB under
* the tones.
.options reltol=1e-6 abstol=1e-15 vntol=1e-12 method=trap

.control
set num_threads=1
* 1 us window after 300 ns, whole periods of both tones and their products
tran 10p 1.3u 0.3u 10p
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(rfout)
.endc
.end
