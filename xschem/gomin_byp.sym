v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* gomin_byp.sym    Symbol of the switched bypass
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
B 5 -102.5 -42.5 -97.5 -37.5 {name=gin dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=drn dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=bon dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=bon_n dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 7 -100 -40 -80 -40 {}
L 7 80 -40 100 -40 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
L 7 80 40 100 40 {}
L 7 -100 40 -80 40 {}
T {gin} -75 -46 0 0 0.2 0.2 {}
T {drn} 75 -46 0 1 0.2 0.2 {}
T {bon} -75 -6 0 0 0.2 0.2 {}
T {bon_n} -75 34 0 0 0.2 0.2 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
