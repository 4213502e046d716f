v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* gomin_buf.sch    Source follower into the mixer
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=casc}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mf l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
reason="follower 96 um, VGS near 0.65 V at 2.6 mA (tt) lifts out clear of the sink's knee"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Ms[49:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="sink, 50 units of Mbd, 2.6 mA at tt and 2.0 mA at ss, four times the replica's density so that its Cgd and drain load out less"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vbs}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mbn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="one replica unit on vbn, 50 uA into the p mirror at tt"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=Mbp l=0.5u w=26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
reason="p mirror input, L 0.5 um so that Mbq's copy holds at 1.08 V"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=mirror}
C {lab_pin.sym} 420 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=Mbq l=0.5u w=26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
reason="p mirror output, 50 uA into Mbd at tt, L 0.5 um as Mbp"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=vbs}
C {lab_pin.sym} 580 100 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=Mvbs l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="pulls vbs to about 0.23 V in power-down (ff_hot), so the sink is off above the footer"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 820 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=casc}
C {lab_pin.sym} 820 70 0 0 {name=l39 lab=vbs}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mbd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="sink diode, 2 um at 50 uA (tt) sets the sink's density"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 620 270 0 0 {name=l31 lab=vbs}
C {lab_pin.sym} 580 300 0 0 {name=l32 lab=vbs}
C {lab_pin.sym} 620 330 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 300 0 0 {name=Cvbs model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X
reason="1 pF, sink gates at AC ground, 2 ns with Mbd's 0.5 mS"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} -300 270 0 0 {name=l35 lab=vbs}
C {lab_pin.sym} -300 330 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mfoot l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
reason="footer on casc, a full-rail gate from en, 13 mV at 2.6 mA (tt), stacks the sink leakage in power-down"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=casc}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 100 0 0 {name=Cvbn[3:0] model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X
reason="2.8 pF on vbn as four 21.6 um units, the kit's MIM stops at 30 um, steadies the iref net so the fast-charge switches inject under 1 mV at ff_cold"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} -300 70 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} -300 130 0 0 {name=l18 lab=vss}
