v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* gomin_lna.sym    Symbol of the cascode LNA stage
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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=gin dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gate dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=casc dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=src dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=drn dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 7 -100 -60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 -100 60 -80 60 {}
L 7 80 -60 100 -60 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
T {gin} -75 -66 0 0 0.2 0.2 {}
T {gate} -75 -26 0 0 0.2 0.2 {}
T {casc} -75 14 0 0 0.2 0.2 {}
T {src} -75 54 0 0 0.2 0.2 {}
T {drn} 75 -66 0 1 0.2 0.2 {}
T {vdd} 75 -26 0 1 0.2 0.2 {}
T {vss} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 90 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -100 0 0 0.2 0.2 {hcenter=true}
