v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 120 -80 140 -80 {}
L 4 -140 40 -120 40 {}
L 4 120 -40 140 -40 {}
L 4 0 100 0 120 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=G dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=NB dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=LS dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=LD dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=VCAS dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=REP dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {G} -115 -87 0 0 0.2 0.2 {}
T {NB} -115 -47 0 0 0.2 0.2 {}
T {LS} -115 -7 0 0 0.2 0.2 {}
T {VCAS} -115 33 0 0 0.2 0.2 {}
T {LD} 115 -87 0 1 0.2 0.2 {}
T {REP} 115 -47 0 1 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 0 -125 0 0 0.2 0.2 {}
