* gomin one-tone compression
* ==============================================================================
* tone.sp    One tone at -40 dBm and at strong_dbm, 2.44 GHz
* ==============================================================================
.include ../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu

* available power of each run in dBm
.param weak_dbm=-40 strong_dbm=-20
.csparam weak_level={weak_dbm}
.csparam strong_level={strong_dbm}

* supply, reference and enable, on from the operating point
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u
Ven    enp    0      {vdd}
Ren    enp    en     1k

* bypass select, low for the amplifier; a bypass row sets bypass=1
.param bypass=0
Vbyp   bypp   0      {bypass*vdd}
Rbyp   bypp   byp    1k

* one tone through the 50 ohm port, amplitude set per run
Vtone  src    0      dc 0 sin(0 0 2.44e9)
Rsrc   src    rfin   50
Cload  rfout  0      200f

Xdut   rfin   rfout  en     byp    iref   vdd    0      gomin

* Step capped at 4 ps under gear, as in im3.sp. Each run is 30 ns, of which
* gomin.im3 reads the last 25 ns, because the bias starts at its operating
* point and needs none of im3's 25 ns of settling. At tt, in bypass with a
* -5 dBm strong tone and in the amplifier with -20 dBm, small_gain_db and
* comp_db stayed within 0.003 dB of the im3 bench's windows.
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)

* EMF amplitudes, 8 Rs P = EMF^2 into 50 ohm
let weak_emf = sqrt(0.4*exp(0.2302585093*weak_level))
let strong_emf = sqrt(0.4*exp(0.2302585093*strong_level))

* weak tone
alter @vtone[sin] = [ 0 $&weak_emf 2.44e9 ]
tran 1p 30n 4n 4p
wrdata tone40.txt v(src) v(rfout)

* strong tone
alter @vtone[sin] = [ 0 $&strong_emf 2.44e9 ]
tran 1p 30n 4n 4p
wrdata tone20.txt v(src) v(rfout)
.endc
.end
