v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 120 -80 140 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 120 -40 140 -40 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 0 120 0 140 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=RFIN dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=G dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=NB dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=LD dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=RFOUT dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=VCAS dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=VMID dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {RFIN} -115 -87 0 0 0.2 0.2 {}
T {NB} -115 -47 0 0 0.2 0.2 {}
T {LD} -115 -7 0 0 0.2 0.2 {}
T {VCAS} -115 33 0 0 0.2 0.2 {}
T {VMID} -115 73 0 0 0.2 0.2 {}
T {G} 115 -87 0 1 0.2 0.2 {}
T {RFOUT} 115 -47 0 1 0.2 0.2 {}
T {VSS} -10 100 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 0 -145 0 0 0.2 0.2 {}
