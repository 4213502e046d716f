v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* gomin_bias.sch    Replica mirror and gate filter for M1
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=casc}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vfilt}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=gate}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2r[0:0] l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
reason="replica cascode, four times the M2 share because its drain sits at iref and it runs in triode, lifts M1r VDS toward M1"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=casc}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=rdrain}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 100 0 0 {name=M1r[1:0] l=0.13u w=8u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X
reason="replica, N_rep = 2 one-finger 8 um M1 units, ratio 60 / 2 for 3 mA"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=rdrain}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=Rf w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="20 kohm, residue decays with Rf (Cf + Cb + Ct) in 120 ns"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 200 -130 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 200 -70 0 0 {name=l10 lab=vfilt}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=Cf[3:0] model=cap_cmim w=15.8e-6 l=15.8e-6 m=1 spiceprefix=X
reason="1.5 pF as four 375 fF units, filter pole near 5 MHz with Rf"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} 300 70 0 0 {name=l11 lab=vfilt}
C {lab_pin.sym} 300 130 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=Rb w=1e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="16.7 kohm, 15 kohm at bcs, noise share 0.02 in F"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 400 -130 0 0 {name=l13 lab=vfilt}
C {lab_pin.sym} 400 -70 0 0 {name=l14 lab=gate}
