* ==============================================================================
* gomin_coil.spice    Lumped Q-15 coil for Lg, Ls and Ld
* ==============================================================================
.subckt gomin_coil a b l=1n
* Q of 15 at 2.44 GHz
L1  a    mid  {l}
R1  mid  b    {2*3.14159265*2.44e9*l/15}
.ends gomin_coil
