v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* gomin_wake.sch    One-shot, fast-charge switches and power-down pulls
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=iref}
C {opin.sym} -400 -220 0 0 {name=p3 lab=casc}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vfilt}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=gate}
C {opin.sym} -400 -100 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=rfout}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p10 lab=byp}
C {opin.sym} -400 100 0 0 {name=p11 lab=bon}
C {opin.sym} -400 140 0 0 {name=p12 lab=bon_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mi1p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="en_n rises in 0.2 ns into the reset and casc driver gates"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=en_n}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mi1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="en_n low on enable, off in power-down, 4 nA at ff_hot"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Mi2p l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="enb feeds the vbn switch, the rfout pull and the bypass NAND, L 0.18 um for leakage"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 220 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} 220 -370 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mi2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="holds enb at vss in power-down"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mcp l=0.18u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
reason="casc decap 2 pF to 90% in 5 ns at ss_cold, L 0.18 um keeps leakage near 10 nA"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 420 -430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=en_n}
C {lab_pin.sym} 420 -370 0 0 {name=l19 lab=casc}
C {lab_pin.sym} 420 -400 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mcn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="casc to vss in power-down, M2 off, no speed need"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=casc}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=en_n}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rtime w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="124 kohm from sen, never from vdd, so no current in power-down or bypass"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=sen}
C {lab_pin.sym} 0 430 0 0 {name=l26 lab=ts}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Ctime model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X
reason="1 pF, RC 124 ns, pulse near 100 ns at tt, 80 to 125 ns over corners"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} 200 370 0 0 {name=l27 lab=ts}
C {lab_pin.sym} 200 430 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mrst l=0.13u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
reason="empties Ctime within 0.5 ns of the stage enable falling at ss_cold, 16 um took 0.51 ns"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=ts}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=sen_n}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=Md1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="with Md1n sets the trip that ends the pulse"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 620 -430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l34 lab=ts}
C {lab_pin.sym} 620 -370 0 0 {name=l35 lab=det}
C {lab_pin.sym} 620 -400 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Md1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="trip near half of vdd, so the pulse tracks the supply"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=det}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=ts}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Md2p l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="squares the slow detector edge, L 0.18 um for leakage"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 820 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l42 lab=det}
C {lab_pin.sym} 820 -370 0 0 {name=l43 lab=det2}
C {lab_pin.sym} 820 -400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Md2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="minimum logic width"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 820 -30 0 0 {name=l45 lab=det2}
C {lab_pin.sym} 780 0 0 0 {name=l46 lab=det}
C {lab_pin.sym} 820 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=Mo1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="NOR pull-up, two in series, stack keeps leakage low"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1020 -430 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l50 lab=sen_n}
C {lab_pin.sym} 1020 -370 0 0 {name=l51 lab=nor_mid}
C {lab_pin.sym} 1020 -400 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Mo2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="NOR pull-up, two in series, stack keeps leakage low"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1020 -230 0 0 {name=l53 lab=nor_mid}
C {lab_pin.sym} 980 -200 0 0 {name=l54 lab=det2}
C {lab_pin.sym} 1020 -170 0 0 {name=l55 lab=fcx}
C {lab_pin.sym} 1020 -200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mo1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="minimum logic width"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1020 -30 0 0 {name=l57 lab=fcx}
C {lab_pin.sym} 980 0 0 0 {name=l58 lab=sen_n}
C {lab_pin.sym} 1020 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mo2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="minimum logic width"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1220 -30 0 0 {name=l61 lab=fcx}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=det2}
C {lab_pin.sym} 1220 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=Mdnp l=0.18u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
reason="fc_n rises in 0.4 ns at ss_cold into 192 um of p switches, so the switch charge splits evenly"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1220 -430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l66 lab=fcx}
C {lab_pin.sym} 1220 -370 0 0 {name=l67 lab=fc_n}
C {lab_pin.sym} 1220 -400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mdnn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="fc_n falls into 192 um of p switch gates as the pulse starts"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1420 -30 0 0 {name=l69 lab=fc_n}
C {lab_pin.sym} 1380 0 0 0 {name=l70 lab=fcx}
C {lab_pin.sym} 1420 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=Mdfp l=0.18u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="fc rise into 140 um of p dummies, L 0.18 um for leakage"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1420 -430 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l74 lab=fc_n}
C {lab_pin.sym} 1420 -370 0 0 {name=l75 lab=fc}
C {lab_pin.sym} 1420 -400 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mdfn l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
reason="fc falls in 0.1 ns into 140 um of p dummies, close behind fc_n"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1620 -30 0 0 {name=l77 lab=fc}
C {lab_pin.sym} 1580 0 0 0 {name=l78 lab=fc_n}
C {lab_pin.sym} 1620 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Msfp l=0.13u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
reason="shorts Rf, 96 um for 350 ohm at ss_cold near 0.57 V, body on iref"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 -230 0 0 {name=l81 lab=iref}
C {lab_pin.sym} -20 -200 0 0 {name=l82 lab=fc_n}
C {lab_pin.sym} 20 -170 0 0 {name=l83 lab=vfilt}
C {lab_pin.sym} 20 -200 0 0 {name=l84 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Msfn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="n half, 2 um so that at ff little p charge drains through it to iref"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 170 0 0 {name=l85 lab=iref}
C {lab_pin.sym} -20 200 0 0 {name=l86 lab=fc}
C {lab_pin.sym} 20 230 0 0 {name=l87 lab=vfilt}
C {lab_pin.sym} 20 200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Msbp l=0.13u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
reason="shorts Rb, body on iref so that no well charge lands on vfilt"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 220 -230 0 0 {name=l89 lab=vfilt}
C {lab_pin.sym} 180 -200 0 0 {name=l90 lab=fc_n}
C {lab_pin.sym} 220 -170 0 0 {name=l91 lab=gate}
C {lab_pin.sym} 220 -200 0 0 {name=l92 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Msbn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="n half, 2 um as in Msfn"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 220 170 0 0 {name=l93 lab=vfilt}
C {lab_pin.sym} 180 200 0 0 {name=l94 lab=fc}
C {lab_pin.sym} 220 230 0 0 {name=l95 lab=gate}
C {lab_pin.sym} 220 200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mxfp l=0.13u w=95u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
reason="p dummy on vfilt, body on iref as in the switches, 95 um centres ff_hot against ss"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 -630 0 0 {name=l143 lab=vfilt}
C {lab_pin.sym} -20 -600 0 0 {name=l144 lab=fc}
C {lab_pin.sym} 20 -570 0 0 {name=l145 lab=vfilt}
C {lab_pin.sym} 20 -600 0 0 {name=l146 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=Mxgp l=0.13u w=45u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
reason="p dummy on gate, body on iref, 45 um because gate takes a little under half of Msbp"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 220 -630 0 0 {name=l147 lab=gate}
C {lab_pin.sym} 180 -600 0 0 {name=l148 lab=fc}
C {lab_pin.sym} 220 -570 0 0 {name=l149 lab=gate}
C {lab_pin.sym} 220 -600 0 0 {name=l150 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mxfn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="n dummy, half of Msfn and Msbn on vfilt"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 20 570 0 0 {name=l151 lab=vfilt}
C {lab_pin.sym} -20 600 0 0 {name=l152 lab=fc_n}
C {lab_pin.sym} 20 630 0 0 {name=l153 lab=vfilt}
C {lab_pin.sym} 20 600 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mxgn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="n dummy, half of Msbn on gate"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 220 570 0 0 {name=l155 lab=gate}
C {lab_pin.sym} 180 600 0 0 {name=l156 lab=fc_n}
C {lab_pin.sym} 220 630 0 0 {name=l157 lab=gate}
C {lab_pin.sym} 220 600 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mvp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="passes iref to the 2.3 pF sink gate node, body on iref for ss_cold near 0.57 V"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 420 -230 0 0 {name=l97 lab=iref}
C {lab_pin.sym} 380 -200 0 0 {name=l98 lab=en_n}
C {lab_pin.sym} 420 -170 0 0 {name=l99 lab=vbn}
C {lab_pin.sym} 420 -200 0 0 {name=l100 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mvn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="n side of the vbn switch"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 420 170 0 0 {name=l101 lab=iref}
C {lab_pin.sym} 380 200 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 420 230 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} 420 200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mpg l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="switch of the gate pull, on in power-down and in bypass, Rpg sets the rate"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 820 170 0 0 {name=l105 lab=pull_gate}
C {lab_pin.sym} 780 200 0 0 {name=l106 lab=sen_n}
C {lab_pin.sym} 820 230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mpf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="switch of the vfilt pull, Rpf sets the rate"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1020 170 0 0 {name=l109 lab=pull_vfilt}
C {lab_pin.sym} 980 200 0 0 {name=l110 lab=en_n}
C {lab_pin.sym} 1020 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mpi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="switch of the iref pull, Rpi sets the rate"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1220 170 0 0 {name=l113 lab=pull_iref}
C {lab_pin.sym} 1180 200 0 0 {name=l114 lab=en_n}
C {lab_pin.sym} 1220 230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Mpv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="switch of the vbn pull, Rpv sets the rate"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1420 170 0 0 {name=l117 lab=pull_vbn}
C {lab_pin.sym} 1380 200 0 0 {name=l118 lab=en_n}
C {lab_pin.sym} 1420 230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=Rpg w=0.5e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="2.1 kohm holds gate near 50 mV in bypass, so M1 stays off at -5 dBm; 10 kohm left 0.5 dB of compression"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 400 370 0 0 {name=l121 lab=gate}
C {lab_pin.sym} 400 430 0 0 {name=l122 lab=pull_gate}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=Rpf w=0.5e-6 l=46.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="24 kohm, 25 ns with 2.1 pF seen on vfilt at bcs"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 600 370 0 0 {name=l123 lab=vfilt}
C {lab_pin.sym} 600 430 0 0 {name=l124 lab=pull_vfilt}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rpi w=0.5e-6 l=584e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="300 kohm, 27 ns with 0.1 pF on iref alone, slower while Rf ties it to vfilt"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 800 370 0 0 {name=l125 lab=iref}
C {lab_pin.sym} 800 430 0 0 {name=l126 lab=pull_iref}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=Rpv w=0.5e-6 l=584e-6 model=rppd body=vss spiceprefix=X b=0 m=1
reason="300 kohm, 90 ns with 0.34 pF of sink gates at bcs"
format="* @reason
@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
C {lab_pin.sym} 1000 370 0 0 {name=l127 lab=vbn}
C {lab_pin.sym} 1000 430 0 0 {name=l128 lab=pull_vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Mpu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="holds rfout at vdd in power-down, never vss, because the follower gate sits at vdd through Ld"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 1620 -430 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 1620 -370 0 0 {name=l131 lab=rfout}
C {lab_pin.sym} 1620 -400 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=Msp1 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="stage-enable NOR pull-up, two in series, L 0.18 um for leakage"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 2220 -430 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l201 lab=byp}
C {lab_pin.sym} 2220 -370 0 0 {name=l202 lab=sen_mid}
C {lab_pin.sym} 2220 -400 0 0 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=Msp2 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="stage enable sen is high only while en is high and byp low"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 2220 -230 0 0 {name=l204 lab=sen_mid}
C {lab_pin.sym} 2180 -200 0 0 {name=l205 lab=en_n}
C {lab_pin.sym} 2220 -170 0 0 {name=l206 lab=sen}
C {lab_pin.sym} 2220 -200 0 0 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Msn1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="holds sen low in power-down, leaks about 9 nA at ff_hot while off"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 2220 -30 0 0 {name=l208 lab=sen}
C {lab_pin.sym} 2180 0 0 0 {name=l209 lab=en_n}
C {lab_pin.sym} 2220 30 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=Msn2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="takes sen low in bypass, so the stage and its one-shot see one enable"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 2420 -30 0 0 {name=l212 lab=sen}
C {lab_pin.sym} 2380 0 0 0 {name=l213 lab=byp}
C {lab_pin.sym} 2420 30 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=Msip l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="sen_n rises in 0.2 ns into the reset and the gate pull, as en_n does"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 2420 -430 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l217 lab=sen}
C {lab_pin.sym} 2420 -370 0 0 {name=l218 lab=sen_n}
C {lab_pin.sym} 2420 -400 0 0 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=Msin l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="sen_n low while the stage is on"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 2620 -30 0 0 {name=l220 lab=sen_n}
C {lab_pin.sym} 2580 0 0 0 {name=l221 lab=sen}
C {lab_pin.sym} 2620 30 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=Mbp1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="bypass NAND, bon_n high in power-down, L 0.18 um for leakage"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 2620 -430 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 2580 -400 0 0 {name=l225 lab=enb}
C {lab_pin.sym} 2620 -370 0 0 {name=l226 lab=bon_n}
C {lab_pin.sym} 2620 -400 0 0 {name=l227 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=Mbp2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="bypass NAND, bon_n high in amplifier mode"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 2820 -430 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 2780 -400 0 0 {name=l229 lab=byp}
C {lab_pin.sym} 2820 -370 0 0 {name=l230 lab=bon_n}
C {lab_pin.sym} 2820 -400 0 0 {name=l231 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=Mbn1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="bypass NAND, 4 um pulls the 40 um drn shunt gate low in 1 ns"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 2820 -30 0 0 {name=l232 lab=bon_n}
C {lab_pin.sym} 2780 0 0 0 {name=l233 lab=enb}
C {lab_pin.sym} 2820 30 0 0 {name=l234 lab=nand_mid}
C {lab_pin.sym} 2820 0 0 0 {name=l235 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=Mbn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="bypass NAND, second of the series pair"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 3020 -30 0 0 {name=l236 lab=nand_mid}
C {lab_pin.sym} 2980 0 0 0 {name=l237 lab=byp}
C {lab_pin.sym} 3020 30 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l239 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=Mbip l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
reason="bon rises to vdd into the 10 um series switch's gate"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 3020 -430 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 2980 -400 0 0 {name=l241 lab=bon_n}
C {lab_pin.sym} 3020 -370 0 0 {name=l242 lab=bon}
C {lab_pin.sym} 3020 -400 0 0 {name=l243 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=Mbin l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
reason="holds bon and the series switch's gate at vss in power-down and amplifier mode"
format="* @reason
@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {lab_pin.sym} 3220 -30 0 0 {name=l244 lab=bon}
C {lab_pin.sym} 3180 0 0 0 {name=l245 lab=bon_n}
C {lab_pin.sym} 3220 30 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l247 lab=vss}
