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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mf l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
reason="follower, gain 0.8 into 200 fF at 1.5 mA"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Ms[29:0] l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="sink, 30 units of the 50 uA replica unit for 1.5 mA"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X
reason="output wiring to the macro edge"
format="* @reason
@spiceprefix@name @pinlist @model C=@C"}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mfoot l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
reason="footer on casc, 6 mV at 1.5 mA, stacks the sink leakage in power-down"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=casc}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 100 0 0 {name=Cvbn model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X
reason="2 pF, holds the sink gates at AC ground against their Cgd to the output"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} -300 70 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} -300 130 0 0 {name=l18 lab=vss}
