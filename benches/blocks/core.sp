* gomin_core noise figure with the Q-15 coils
* ==============================================================================
* core.sp    Noise figure of the drawn core at 2.44 GHz
* ==============================================================================
.include ../../spice/gomin.spice
.param vdd=1.2

* supply, reference and cascode gate as gomin_wake drives it
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u
Vcasc  casc   0      {vdd}

* 50 ohm port, noiseless; its 290 K noise is added from the transfer
Vsrc   port   0      dc 0 ac 1
Rsrc   port   rfin   50 noisy=0

* coils outside the core
XLg    rfin   gin    gomin_coil  l=5.4n
XLs    src    0      gomin_coil  l=1.45n
XLd    vdd    drn    gomin_coil  l=4.7n

Xcore  gin    src    drn    casc   iref   vfilt  gate   vdd    0      gomin_core

* next stage: the buffer, its sink gate on the iref net as through the
* closed vbn switch, driving the mixer load
Xbuf   drn    rfout  iref   casc   vdd    0      gomin_buf
Cload  rfout  0      200f

.control
set num_threads=1
noise v(drn) vsrc lin 5 2.42e9 2.46e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
