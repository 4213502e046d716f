v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* gomin_wake.sym    Symbol of the wake-up and power-down block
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
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=en dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iref dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=casc dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=vfilt dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=gate dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vbn dir=out}
B 5 97.5 57.5 102.5 62.5 {name=rfout dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
L 7 -100 -100 -80 -100 {}
L 7 -100 -60 -80 -60 {}
L 7 80 -100 100 -100 {}
L 7 80 -60 100 -60 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 80 60 100 60 {}
L 7 -100 60 -80 60 {}
L 7 -100 100 -80 100 {}
T {en} -75 -106 0 0 0.2 0.2 {}
T {iref} -75 -66 0 0 0.2 0.2 {}
T {casc} 75 -106 0 1 0.2 0.2 {}
T {vfilt} 75 -66 0 1 0.2 0.2 {}
T {gate} 75 -26 0 1 0.2 0.2 {}
T {vbn} 75 14 0 1 0.2 0.2 {}
T {rfout} 75 54 0 1 0.2 0.2 {}
T {vdd} -75 54 0 0 0.2 0.2 {}
T {vss} -75 94 0 0 0.2 0.2 {}
T {@symname} 0 130 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -140 0 0 0.2 0.2 {hcenter=true}
