* gomin power-down supply current
* ==============================================================================
* pd.sp    Power-down supply current, reference off
* ==============================================================================
.include ../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu

* supply, enable low, reference off
Vdd    vdd    0      {vdd}
Ven    enp    0      0
Ren    enp    en     1k

* bypass select, low for the amplifier; a bypass row sets bypass=1
.param bypass=0
Vbyp   bypp   0      {bypass*vdd}
Rbyp   bypp   byp    1k
Iref   vdd    iref   0

* quiet 50 ohm port and the mixer load
Rsrc   rfin   0      50
Cload  rfout  0      200f

Xdut   rfin   rfout  en     byp    iref   vdd    0      gomin

.control
set num_threads=1
tran 2n 3u
meas tran idd_a avg i(vdd) from=2.5u to=3u
let idd_pd_ua = -idd_a*1e6
print idd_pd_ua
.endc
.end
