* gomin active supply power
* ==============================================================================
* power.sp    Active supply power, enabled, no tone
* ==============================================================================
.include ../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu

* supply and the reference, on from the start
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u

* enable through 1 kohm with 100 ps edges
Ven    enp    0      pulse(0 {vdd} 20n 100p 100p 1 2)
Ren    enp    en     1k

* bypass select, low for the amplifier; a bypass row sets bypass=1
.param bypass=0
Vbyp   bypp   0      {bypass*vdd}
Rbyp   bypp   byp    1k

* quiet 50 ohm port and the mixer load
Rsrc   rfin   0      50
Cload  rfout  0      200f

Xdut   rfin   rfout  en     byp    iref   vdd    0      gomin

.control
set num_threads=1
tran 0.2n 600n
let pdd = -v(vdd)*i(vdd)
meas tran power_w avg pdd from=500n to=600n
let power_mw = power_w*1e3
print power_mw
.endc
.end
