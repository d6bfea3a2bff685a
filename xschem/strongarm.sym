v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 7 -80 -50 -60 -50 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 10 -60 10 {}
L 7 -80 40 -60 40 {}
L 7 60 0 80 0 {}
L 7 0 70 0 90 {}
L 7 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=CLK dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {VDD} 5 -65 0 0 0.2 0.2 {}
T {CLK} -55 -57 0 0 0.2 0.2 {}
T {INP} -55 -27 0 0 0.2 0.2 {}
T {INN} -55 3 0 0 0.2 0.2 {}
T {OUT} 25 -7 0 0 0.2 0.2 {}
T {VSS} 5 50 0 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} 65 -90 0 0 0.25 0.25 {}
