v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 150 -20 130 -20 {}
L 4 150 20 130 20 {}
L 4 -150 40 -130 40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VDD dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=IREF dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=REP dir=out}
B 5 147.5 17.5 152.5 22.5 {name=VMID dir=out}
B 5 -152.5 37.5 -147.5 42.5 {name=VSS dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 135 -80 0 0 0.2 0.2 {}
T {VDD} -125 -48 0 0 0.2 0.2 {}
T {IREF} -125 -8 0 0 0.2 0.2 {}
T {VSS} -125 32 0 0 0.2 0.2 {}
T {REP} 125 -28 0 1 0.2 0.2 {}
T {VMID} 125 12 0 1 0.2 0.2 {}
