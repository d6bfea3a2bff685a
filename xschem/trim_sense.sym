v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VDD dir=inout}
T {VDD} -115 -47 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IREF dir=inout}
T {IREF} -115 -7 0 0 0.2 0.2 {}
L 4 120 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=REP dir=inout}
T {REP} 115 -47 0 1 0.2 0.2 {}
L 4 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=VMID dir=inout}
T {VMID} 115 -7 0 1 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=PRECHARGE dir=inout}
T {PRECHARGE} -115 33 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} -10 60 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 0 -105 0 0 0.2 0.2 {}
