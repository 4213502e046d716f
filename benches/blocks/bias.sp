* gomin_bias mirror ratio into the M1 array
* ==============================================================================
* bias.sp    Replica mirror error against the M1 array current
* ==============================================================================
.include ../../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu

* M1 units and replica units of the core
.csparam k_units=60
.csparam n_rep=2

* supply, cascode gate as driven by gomin_wake, reference
Vdd    vdd    0      {vdd}
Vcasc  casc   0      {vdd}
Iref   vdd    iref   100u

* input port and coils as in the macro, source current sensed below Ls
Rsrc   rfin   0      50
XLg    rfin   gin    gomin_coil  l=5.4n
XLs    src    ssense gomin_coil  l=1.45n
Vsense ssense 0      0
XLd    vdd    drn    gomin_coil  l=4.7n

Xcore  gin    src    drn    casc   iref   vfilt  gate   vdd    0      gomin_core

.control
set num_threads=1
op
let m1_ma = i(vsense)*1e3
let mirror_error_pct = 100*(i(vsense)/(k_units/n_rep*100u) - 1)
let iref_v = v(iref)
let replica_vds = v(xcore.xbias.rdrain)
let m1_vds = v(xcore.xlna.stack) - v(src)
print m1_ma
print mirror_error_pct
print iref_v
print replica_vds
print m1_vds
.endc
.end
