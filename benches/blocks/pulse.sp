* gomin_wake fast-charge pulse width after one enable edge
* ==============================================================================
* pulse.sp    Fast-charge pulse width, one rising enable
* ==============================================================================
.include ../../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu

* Gear integration, because the trapezoidal method stopped with 'timestep too
* small' at the input coil in 2 of 20 mismatch samples; the pulse width needs
* no RF accuracy.
.options method=gear

* supply, enable through 1 kohm with a 100 ps edge, reference with en
Vdd    vdd    0      {vdd}
Ven    enp    0      pwl(0 0 20n 0 20.1n {vdd})
Ren    enp    en     1k

* amplifier mode
Vbyp   byp    0      0
Iref   vdd    iref   pwl(0 0 20n 0 20.1n 100u)

* quiet 50 ohm port and the mixer load
Rsrc   rfin   0      50
Cload  rfout  0      200f

X1     rfin   rfout  en     byp    iref   vdd    0      gomin

.control
set num_threads=1
save v(vdd) v(en) v(x1.xwake.fc)
tran 0.1n 250n 0 0.5n

let half = v(vdd)[0]/2
meas tran fc_s trig v(en) val=$&half rise=1 td=10n targ v(x1.xwake.fc) val=$&half fall=1 td=10n
let fc_ns = fc_s*1e9
print fc_ns
.endc
.end
