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
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=en dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=byp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=casc dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=vfilt dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=gate dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vbn dir=out}
B 5 97.5 37.5 102.5 42.5 {name=rfout dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=bon dir=out}
B 5 97.5 117.5 102.5 122.5 {name=bon_n dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 7 -100 -120 -80 -120 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 80 -120 100 -120 {}
L 7 80 -80 100 -80 {}
L 7 80 -40 100 -40 {}
L 7 80 0 100 0 {}
L 7 80 40 100 40 {}
L 7 80 80 100 80 {}
L 7 80 120 100 120 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
T {en} -75 -126 0 0 0.2 0.2 {}
T {byp} -75 -86 0 0 0.2 0.2 {}
T {iref} -75 -46 0 0 0.2 0.2 {}
T {casc} 75 -126 0 1 0.2 0.2 {}
T {vfilt} 75 -86 0 1 0.2 0.2 {}
T {gate} 75 -46 0 1 0.2 0.2 {}
T {vbn} 75 -6 0 1 0.2 0.2 {}
T {rfout} 75 34 0 1 0.2 0.2 {}
T {bon} 75 74 0 1 0.2 0.2 {}
T {bon_n} 75 114 0 1 0.2 0.2 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
T {vss} -75 34 0 0 0.2 0.2 {}
T {@symname} 0 170 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -160 0 0 0.2 0.2 {hcenter=true}
