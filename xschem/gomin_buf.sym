v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* gomin_buf.sym    Symbol of the source-follower buffer
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=casc dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 7 -100 -40 -80 -40 {}
L 7 80 -40 100 -40 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
L 7 80 40 100 40 {}
L 7 -100 40 -80 40 {}
T {in} -75 -46 0 0 0.2 0.2 {}
T {out} 75 -46 0 1 0.2 0.2 {}
T {vbn} -75 -6 0 0 0.2 0.2 {}
T {casc} -75 34 0 0 0.2 0.2 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
