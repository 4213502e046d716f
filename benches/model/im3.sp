* GOMIN model under one or two tones at 2.44 and 2.45 GHz
* ==============================================================================
* im3.sp    Model output for the linearity figures of the im3 bench
* ==============================================================================
.include gomin_fit.spice
.param vdd=1.2
.include tone.spice

* supply, two tones in series through the 50 ohm port, mixer load
Vdd    vdd    0      {vdd}
Vtone1 tone   0      dc 0 sin(0 {emf1} 2.44e9)
Vtone2 src    tone   dc 0 sin(0 {emf2} 2.45e9)
Rsrc   src    rfin   50
Cload  rfout  0      200f

Nmodel rfin   rfout  vdd    0      gomin_fit

* Integration, step and run length as in the transistors' im3 bench, so
* both see the same damping of the tones by gear
.options method=gear reltol=1e-4
.csparam stop_time={stop} start_time={start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)
tran 1p $&stop_time $&start_time 4p
wrdata tone.txt v(src) v(rfout)
.endc
.end
