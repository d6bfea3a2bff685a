v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=RFIN dir=inout}
T {RFIN} -115 -107 0 0 0.2 0.2 {}
L 4 120 -100 140 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=G dir=inout}
T {G} 115 -107 0 1 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=NB dir=inout}
T {NB} -115 -67 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=LD dir=inout}
T {LD} -115 -27 0 0 0.2 0.2 {}
L 4 120 -60 140 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=RFOUT dir=inout}
T {RFOUT} 115 -67 0 1 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VCAS dir=inout}
T {VCAS} -115 13 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VMID dir=inout}
T {VMID} -115 53 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=BYPASS dir=inout}
T {BYPASS} -115 93 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {VSS} -10 120 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 0 -165 0 0 0.2 0.2 {}
