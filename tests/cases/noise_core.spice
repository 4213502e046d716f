* synthetic gomin_core schematic: two M1 fingers, M2, Rp, Cex, replica and Rb
.subckt gomin_lna gin gate casc src drn vdd vss
XM1[1] stack gate src vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 rfmode=1
XM1[0] stack gate src vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 rfmode=1
XM2 drn casc stack vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCex gate src cap_cmim w=12.87e-6 l=12.87e-6 m=1
XRp drn vdd vss rppd w=3e-6 l=6.36e-6 m=1 b=0
.ends
.subckt gomin_bias iref casc vfilt gate vss
XM1r rdrain iref vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 rfmode=1
XRb vfilt gate vss rppd w=1e-6 l=64e-6 m=1 b=0
.ends
.subckt gomin_core gin src drn casc iref vfilt gate vdd vss
Xlna   gin   gate  casc  src   drn   vdd   vss   gomin_lna
Xbias  iref  casc  vfilt gate  vss               gomin_bias
.ends gomin_core
