* gomin linearity, two-tone IIP3 and one-tone compression
* ==============================================================================
* im3.sp    Two tones at 2.44 and 2.45 GHz, one tone at -40 and -20 dBm
* ==============================================================================
.include ../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu

* available power of each run in dBm, and the EMF amplitude that gives it
.param weak_dbm=-40 strong_dbm=-20 pair_dbm=-35
.csparam weak_level={weak_dbm}
.csparam strong_level={strong_dbm}
.csparam pair_level={pair_dbm}

* supply, reference and enable, on from the operating point
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u
Ven    enp    0      {vdd}
Ren    enp    en     1k

* bypass select, low for the amplifier; a bypass row sets bypass=1
.param bypass=0
Vbyp   bypp   0      {bypass*vdd}
Rbyp   bypp   byp    1k

* two tones in series through the 50 ohm port, amplitudes set per run
Vtone1 tone   0      dc 0 sin(0 0 2.44e9)
Vtone2 src    tone   dc 0 sin(0 0 2.45e9)
Rsrc   src    rfin   50
Cload  rfout  0      200f

Xdut   rfin   rfout  en     byp    iref   vdd    0      gomin

* Gear damps a 2.44 GHz tone, so the step is capped at 4 ps, where the weak
* tone's gain stays within 0.07 dB of the .ac gain at ss_hot (0.10 dB at
* 5 ps). A one-tone run keeps its last 25 ns (61 periods), the two-tone run
* its last 100 ns, whole periods of every tone and product, each after the
* bias has settled.
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)

* EMF amplitudes, 8 Rs P = EMF^2 into 50 ohm
let weak_emf = sqrt(0.4*exp(0.2302585093*weak_level))
let strong_emf = sqrt(0.4*exp(0.2302585093*strong_level))
let pair_emf = sqrt(0.4*exp(0.2302585093*pair_level))

* one weak tone
alter @vtone1[sin] = [ 0 $&weak_emf 2.44e9 ]
tran 1p 50n 20n 4p
wrdata tone40.txt v(src) v(rfout)

* one strong tone
alter @vtone1[sin] = [ 0 $&strong_emf 2.44e9 ]
tran 1p 50n 20n 4p
wrdata tone20.txt v(src) v(rfout)

* two equal tones
alter @vtone1[sin] = [ 0 $&pair_emf 2.44e9 ]
alter @vtone2[sin] = [ 0 $&pair_emf 2.45e9 ]
tran 1p 150n 40n 4p
wrdata twotone.txt v(src) v(rfout)
.endc
.end
