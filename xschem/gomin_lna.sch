v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* gomin_lna.sch    Inductively degenerated cascode stage
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=gin}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=gate}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=casc}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=src}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=drn}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 200 0 0 {name=M1[59:0] l=0.13u w=8u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X
reason="60 one-finger 8 um units, IC 1.39 at minimum F (IC sweep record, section 4), ratio 30 to the two replica units"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=stack}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=src}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
reason="cascode 128 um, small drain load, M1 VDS above 0.3 V at ss"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=drn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=casc}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=stack}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=Cb[3:0] model=cap_cmim w=22.335e-6 l=22.335e-6 m=1 spiceprefix=X
reason="3 pF DC block as four 750 fF units, the kit's MIM stops at 30 um, Cloop 0.69 pF with Ct (IC sweep record, section 5)"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} -200 170 0 0 {name=l9 lab=gin}
C {lab_pin.sym} -200 230 0 0 {name=l10 lab=gate}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=Cex model=cap_cmim w=12.87e-6 l=12.87e-6 m=1 spiceprefix=X
reason="250 fF, Ct 0.9 pF with the 649 fF of M1 (IC sweep record, section 5)"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} 200 170 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 200 230 0 0 {name=l12 lab=src}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=Ctank model=cap_cmim w=21.35e-6 l=21.35e-6 m=1 spiceprefix=X
reason="0.68 pF trim, tunes the 4.7 nH Ld to 2.44 GHz with the drn load"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} 200 -230 0 0 {name=l13 lab=drn}
C {lab_pin.sym} 200 -170 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 350 -200 0 0 {name=Rp w=3e-6 l=6.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="574 ohm, loaded Q near 5 with Ld"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 350 -230 0 0 {name=l15 lab=drn}
C {lab_pin.sym} 350 -170 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=Ccasc[3:0] model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X
reason="2 pF casc decap as four 500 fF units, charged in 5 ns"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} -200 -30 0 0 {name=l17 lab=casc}
C {lab_pin.sym} -200 30 0 0 {name=l18 lab=vss}
