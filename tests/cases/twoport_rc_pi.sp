* RC pi network in the sp bench's Z-matrix setup
* ==============================================================================
* twoport_rc_pi.sp    Z matrix of an RC pi network, K of 3
* ==============================================================================

* bench terminations, port source silent in the Z runs
Vsrc   src    0      dc 0 ac 1
Rsrc   src    rfin   50
Cload  rfout  0      200f

* current drives for the Z matrix
Iport1 0      rfin   dc 0 ac 0
Iport2 0      rfout  dc 0 ac 0

* pi network, 50 ohm reactance at 1 GHz
C1     rfin   0      3.18309886p
Rs     rfin   rfout  50
R2     rfout  0      50

.control
set num_threads=1
alter @vsrc[acmag] = 0
alter @iport1[acmag] = 1
ac lin 3 0.5e9 1.5e9
alter @iport1[acmag] = 0
alter @iport2[acmag] = 1
ac lin 3 0.5e9 1.5e9

let re_z11 = real(ac1.v(rfin))
let im_z11 = imag(ac1.v(rfin))
let re_z21 = real(ac1.v(rfout))
let im_z21 = imag(ac1.v(rfout))
let re_z12 = real(ac2.v(rfin))
let im_z12 = imag(ac2.v(rfin))
let re_z22 = real(ac2.v(rfout))
let im_z22 = imag(ac2.v(rfout))
set wr_singlescale
set wr_vecnames
wrdata twoport_rc_pi.txt re_z11 im_z11 re_z21 im_z21 re_z12 im_z12 re_z22 im_z22
.endc
.end
