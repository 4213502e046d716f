v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* gomin_byp.sch    Switched bypass from the input to the buffer, gain step
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=gin}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=drn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=bon}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=bon_n}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Msw l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
reason="series switch, channel at gin's 0 V; 10 um, near 60 ohm on and under 10 fF at gin off"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=gin}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=gsw}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=Rs w=4e-6 l=1.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="85 ohm with heads, puts gin near the 200 ohm that Lg matches"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 200 -130 0 0 {name=l5 lab=b}
C {lab_pin.sym} 200 -70 0 0 {name=l6 lab=c}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=Cc[3:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X
reason="2.4 pF DC block as four 600 fF units, the kit's MIM stops at 30 um; 27 ohm at 2.44 GHz, where 0.6 pF left S11 3 dB worse"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} 400 -130 0 0 {name=l7 lab=drn}
C {lab_pin.sym} 400 -70 0 0 {name=l8 lab=c}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Rdc w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="20 kohm holds b and c at vss while the switch is open"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 0 70 0 0 {name=l9 lab=b}
C {lab_pin.sym} 0 130 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=Mps l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
reason="drn shunt switch, channel at vdd, near 50 ohm on; drain on drn, so its 26 fF off is loss-free"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 220 70 0 0 {name=l11 lab=d}
C {lab_pin.sym} 180 100 0 0 {name=l12 lab=gsh}
C {lab_pin.sym} 220 130 0 0 {name=l13 lab=drn}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=Rsh w=4e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="95 ohm with heads, drn near 105 ohm in bypass with the switch and the tank, gain near -4 dB"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 400 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 400 130 0 0 {name=l16 lab=d}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=Rgsw w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="20 kohm gate feed, the gate follows the channel at RF, so drn's swing on b cannot turn the open switch on"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 600 -130 0 0 {name=l17 lab=bon}
C {lab_pin.sym} 600 -70 0 0 {name=l18 lab=gsw}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=Rgsh w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="20 kohm gate feed, so drn's peaks above vdd cannot turn the open shunt on; 1.2 ns with its gate"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 600 70 0 0 {name=l19 lab=bon_n}
C {lab_pin.sym} 600 130 0 0 {name=l20 lab=gsh}
