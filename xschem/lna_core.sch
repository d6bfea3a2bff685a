v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: 16 unit cells, 250 uA each} -60 -200 0 0 0.3 0.3 {}
T {W=50 L=0.15: match and S21 at 1.4 GHz} -60 90 0 0 0.2 0.2 {}
T {M2: low gm2 for the CL resonance} 340 -200 0 0 0.3 0.3 {}
T {8 x 5 um, total 40 um} 340 90 0 0 0.2 0.2 {}
T {MB: one unit as two halves} 740 -200 0 0 0.3 0.3 {}
T {each half of the M1 unit} 740 90 0 0 0.2 0.2 {}
T {MBC: one M2 unit, MB's drain near X} 740 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MBC
L=0.15
W=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 -280 0 1 {name=l60 sig_type=std_logic lab=NB}
C {lab_pin.sym} 780 -250 0 0 {name=l61 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 820 -220 0 1 {name=l62 sig_type=std_logic lab=XB}
C {lab_pin.sym} 820 -250 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {MR: one M1 unit, 1:16 replica} 1140 -200 0 0 0.3 0.3 {}
T {same cell as M1} 1140 90 0 0 0.2 0.2 {}
T {MRC: XR near X with REP at VMID} 1540 -200 0 0 0.3 0.3 {}
T {3.5 um: core at 4.0 mA after trim} 1540 90 0 0 0.2 0.2 {}
T {dummies of the M1 unit, all on VSS} 1940 -200 0 0 0.3 0.3 {}
T {CL: 1 pF, second input resonance} 340 260 0 0 0.3 0.3 {}
T {estimated wire loads} 740 260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=G}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=NB}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=LS}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=LD}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=VCAS}
C {iopin.sym} -400 0 0 0 {name=p6 lab=REP}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1[15:0]
L=0.15
W=50
nf=1
ad=14.5
as=14.5
pd=100.58
ps=100.58
nrd=0.0058
nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=LS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2[7:0]
L=0.15
W=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=LD}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB[1:0]
L=0.15
W=25
nf=1
ad=7.25
as=7.25
pd=50.58
ps=50.58
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=XB}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=LS}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MR
L=0.15
W=50
nf=1
ad=14.5
as=14.5
pd=100.58
ps=100.58
nrd=0.0058
nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=LS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MRC
L=0.15
W=3.5
nf=1
ad=1.015
as=1.015
pd=7.58
ps=7.58
nrd=0.083
nrs=0.083
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MD[3:0]
L=0.15
W=50
nf=1
ad=14.5
as=14.5
pd=100.58
ps=100.58
nrd=0.0058
nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CL model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 430 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {capa.sym} 800 400 0 0 {name=Cwire_g value=30f}
C {lab_pin.sym} 800 370 0 0 {name=l27 sig_type=std_logic lab=G}
C {lab_pin.sym} 800 430 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {capa.sym} 900 400 0 0 {name=Cwire_x value=20f}
C {lab_pin.sym} 900 370 0 0 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 900 430 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 400 0 0 {name=Cwire_ld value=40f}
C {lab_pin.sym} 1000 370 0 0 {name=l31 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1000 430 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {capa.sym} 1100 400 0 0 {name=Cwire_ls value=30f}
C {lab_pin.sym} 1100 370 0 0 {name=l33 sig_type=std_logic lab=LS}
C {lab_pin.sym} 1100 430 0 0 {name=l34 sig_type=std_logic lab=VSS}
