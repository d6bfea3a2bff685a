v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -190 130 -190 {}
L 4 -130 190 130 190 {}
L 4 -130 -190 -130 190 {}
L 4 130 -190 130 190 {}
L 4 -150 -170 -130 -170 {}
L 4 -150 -140 -130 -140 {}
L 4 -150 -110 -130 -110 {}
L 4 -150 -70 -130 -70 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -10 -130 -10 {}
L 4 -150 20 -130 20 {}
L 4 -150 50 -130 50 {}
L 4 -150 80 -130 80 {}
L 4 -150 120 -130 120 {}
L 4 150 -40 130 -40 {}
L 4 150 0 130 0 {}
L 4 -150 170 -130 170 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=VDD dir=inout}
B 5 -152.5 -142.5 -147.5 -137.5 {name=PB dir=in}
B 5 -152.5 -112.5 -147.5 -107.5 {name=PC dir=in}
B 5 -152.5 -72.5 -147.5 -67.5 {name=B5 dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=B4 dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=B3 dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=B2 dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=B1 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=B0 dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=HALF dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=ND dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=NB dir=out}
B 5 -152.5 167.5 -147.5 172.5 {name=VSS dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 135 -210 0 0 0.2 0.2 {}
T {VDD} -125 -178 0 0 0.2 0.2 {}
T {PB} -125 -148 0 0 0.2 0.2 {}
T {PC} -125 -118 0 0 0.2 0.2 {}
T {B5} -125 -78 0 0 0.2 0.2 {}
T {B4} -125 -48 0 0 0.2 0.2 {}
T {B3} -125 -18 0 0 0.2 0.2 {}
T {B2} -125 12 0 0 0.2 0.2 {}
T {B1} -125 42 0 0 0.2 0.2 {}
T {B0} -125 72 0 0 0.2 0.2 {}
T {HALF} -125 112 0 0 0.2 0.2 {}
T {ND} 125 -48 0 1 0.2 0.2 {}
T {NB} 125 -8 0 1 0.2 0.2 {}
T {VSS} -125 162 0 0 0.2 0.2 {}
