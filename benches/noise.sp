* gomin noise figure at 2.44 GHz
* ==============================================================================
* noise.sp    Noise figure of the macro from .noise
* ==============================================================================
.include ../spice/gomin.spice
.param vdd=1.2

* supply, reference and enable
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u
Ven    enp    0      {vdd}
Ren    enp    en     1k

* bypass select, low for the amplifier; a bypass row sets bypass=1
.param bypass=0
Vbyp   bypp   0      {bypass*vdd}
Rbyp   bypp   byp    1k

* 50 ohm port, noiseless; its 290 K noise is added from the transfer
Vsrc   src    0      dc 0 ac 1
Rsrc   src    rfin   50 noisy=0
Cload  rfout  0      200f

Xdut   rfin   rfout  en     byp    iref   vdd    0      gomin

.control
set num_threads=1
noise v(rfout) vsrc lin 51 2.0e9 3.0e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
* one point makes no integrated plot, so print all reads the per-source plot
noise v(rfout) vsrc lin 1 2.44e9 2.44e9 1
print all > noise_sources.txt
.endc
.end
