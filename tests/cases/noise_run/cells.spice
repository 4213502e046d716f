* gomin_core, extracted, synthetic
.subckt gomin_core gin src drn casc iref vfilt gate vdd vss
X0 xlna_stack gate src vss sg13_lv_nmos ad=1.52p pd=8.38u w=8u l=0.13u rfmode=1
X1 src gate xlna_stack vss sg13_lv_nmos ad=1.52p pd=8.38u w=8u l=0.13u rfmode=1
X2 drn casc xlna_stack vss sg13_lv_nmos ad=0.76p pd=4.38u w=4u l=0.13u
X3 drn vdd vss rppd l=6.36u w=3u
X4 vfilt gate vss rppd l=64u w=1u
X5 xbias_rdrain iref vss vss sg13_lv_nmos ad=1.52p pd=8.38u w=8u l=0.13u rfmode=1
X6 gate src cap_cmim l=12.87u w=12.87u
Cw0 casc drn 4.47542e-15
.ends gomin_core
