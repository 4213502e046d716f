* synthetic noise run, one cell of each kind the grouping knows
.include cells.spice
.subckt gomin_coil a b l=1n
L1  a    mid  {l}
R1  mid  b    {2*3.14159265*2.44e9*l/15}
.ends gomin_coil
.subckt gomin_wake en iref casc vfilt gate vbn rfout vdd vss
XMcp casc en_n vdd vdd sg13_lv_pmos w=8u l=0.18u ng=2 m=1
XCw1 en_n vss cparasitic C=15f
.ends
.subckt gomin_buf in out vbn casc vdd vss
XMf vdd in out vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
.ends
.subckt gomin rfin rfout en iref vdd vss
XLg    rfin  gin   gomin_coil  l=4.5n
XLs    src   vss   gomin_coil  l=1.45n
XLd    vdd   drn   gomin_coil  l=5n
Xcore  gin   src   drn   casc  iref  vfilt gate  vdd   vss         gomin_core
Xwake  en    iref  casc  vfilt gate  vbn   rfout vdd   vss         gomin_wake
Xbuf   drn   rfout vbn   casc  vdd   vss                           gomin_buf
.ends gomin
Vdd    vdd    0      1.2
Iref   vdd    iref   100u
Ven    enp    0      1.2
Ren    enp    en     1k
Vsrc   src    0      dc 0 ac 1
Rsrc   src    rfin   50 noisy=0
Cload  rfout  0      200f
Xdut   rfin   rfout  en     iref   vdd    0      gomin
.control
noise v(rfout) vsrc lin 1 2.44e9 2.44e9 1
print all > noise_sources.txt
.endc
.end
