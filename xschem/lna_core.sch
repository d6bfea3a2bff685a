v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=G}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=NB}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=ND}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=LS}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=LD}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VCAS}
C {iopin.sym} -400 40 0 0 {name=p7 lab=X}
C {iopin.sym} -400 80 0 0 {name=p8 lab=XR}
C {iopin.sym} -400 120 0 0 {name=p9 lab=VCR}
C {iopin.sym} -400 160 0 0 {name=p10 lab=REP}
C {iopin.sym} -400 200 0 0 {name=p11 lab=VSS}
T {M1: 16 units of 250 uA} -60 -200 0 0 0.3 0.3 {}
T {50/0.15 in 5 um fingers, low gate resistance} -60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1[15:0]
L=0.15
W=50
nf=10
ad=7.25
as=8.7
pd=52.9
ps=63.48
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M2: gm2 well above M1's gds when fast and hot} 340 -200 0 0 0.3 0.3 {}
T {8 x 9.3 um, still small enough for the CL resonance} 340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2[7:0]
L=0.15
W=9.3
nf=1
ad=2.697
as=2.697
pd=19.18
ps=19.18
nrd=0.03118
nrs=0.03118
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=LD}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MB: one M1 unit as two halves} 740 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB[1:0]
L=0.15
W=25
nf=5
ad=4.35
as=4.35
pd=31.74
ps=31.74
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=XB}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=SB}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MBC: MB's drain near X, sized to keep the nominal codes in place} 740 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MBC
L=0.15
W=3.9
nf=1
ad=1.131
as=1.131
pd=8.38
ps=8.38
nrd=0.07436
nrs=0.07436
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 -280 0 1 {name=l13 sig_type=std_logic lab=ND}
C {lab_pin.sym} 780 -250 0 0 {name=l14 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 820 -220 0 1 {name=l15 sig_type=std_logic lab=XB}
C {lab_pin.sym} 820 -250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MR: one M1 unit, 1:16 replica} 1140 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MR
L=0.15
W=50
nf=10
ad=7.25
as=8.7
pd=52.9
ps=63.48
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MRC: regulated cascode, gate from rep_reg} 1540 -200 0 0 0.3 0.3 {}
T {wide, so VCR stays 0.25 V below VDD at ss} 1540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MRC
L=0.15
W=20
nf=4
ad=2.9
as=4.35
pd=21.16
ps=31.74
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {dummies of the M1 unit} 1940 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MD[3:0]
L=0.15
W=50
nf=10
ad=7.25
as=8.7
pd=52.9
ps=63.48
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {unit source resistors, 30 mV at 250 uA} -60 260 0 0 0.3 0.3 {}
T {equal units set the 1:16 ratio} -60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 400 0 0 {name=RS1[15:0]
W=2
L=4.77
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l29 sig_type=std_logic lab=S1}
C {lab_pin.sym} 0 430 0 0 {name=l30 sig_type=std_logic lab=LS}
C {sky130_fd_pr/res_generic_po.sym} 150 400 0 0 {name=RSB
W=2
L=4.77
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 150 370 0 0 {name=l31 sig_type=std_logic lab=SB}
C {lab_pin.sym} 150 430 0 0 {name=l32 sig_type=std_logic lab=LS}
T {replica source resistor, 4 x 4 units} -60 600 0 0 0.3 0.3 {}
T {as much area as the 16 M1 resistors, for matching} -60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 700 0 0 {name=RSR_A[3:0]
W=2
L=4.77
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l100 sig_type=std_logic lab=SR}
C {lab_pin.sym} 0 730 0 0 {name=l101 sig_type=std_logic lab=SR_1}
C {sky130_fd_pr/res_generic_po.sym} 150 700 0 0 {name=RSR_B[3:0]
W=2
L=4.77
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 150 670 0 0 {name=l102 sig_type=std_logic lab=SR_1}
C {lab_pin.sym} 150 730 0 0 {name=l103 sig_type=std_logic lab=SR_2}
C {sky130_fd_pr/res_generic_po.sym} 300 700 0 0 {name=RSR_C[3:0]
W=2
L=4.77
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l104 sig_type=std_logic lab=SR_2}
C {lab_pin.sym} 300 730 0 0 {name=l105 sig_type=std_logic lab=SR_3}
C {sky130_fd_pr/res_generic_po.sym} 450 700 0 0 {name=RSR_D[3:0]
W=2
L=4.77
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 670 0 0 {name=l106 sig_type=std_logic lab=SR_3}
C {lab_pin.sym} 450 730 0 0 {name=l107 sig_type=std_logic lab=LS}
T {source bypass, 72 pF stacked} 540 260 0 0 0.3 0.3 {}
T {R squared C stays below Ls, so K holds below the band} 540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CBYP1 model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l35 sig_type=std_logic lab=S1}
C {lab_pin.sym} 600 430 0 0 {name=l36 sig_type=std_logic lab=LS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 750 400 0 0 {name=CBYP2 model=cap_mim_m3_2 W=30 L=30 MF=20 spiceprefix=X}
C {lab_pin.sym} 750 370 0 0 {name=l37 sig_type=std_logic lab=LS}
C {lab_pin.sym} 750 430 0 0 {name=l38 sig_type=std_logic lab=S1}
T {CL: 0.84 pF, second input resonance} 940 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CL model=cap_mim_m3_1 W=20.34 L=20.34 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 430 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Rf 2.5 kohm, Cf 5.3 pF: shunt feedback from LD to G} 1340 260 0 0 0.3 0.3 {}
T {Rf sets the real part at G with the choke's tank, Cf blocks DC} 1340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=RF
W=1.41
L=9.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l41 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1400 430 0 0 {name=l42 sig_type=std_logic lab=G}
C {lab_pin.sym} 1380 400 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {bottom plates on LD, away from G} 1540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CF model=cap_mim_m3_1 W=25.64 L=25.64 MF=4 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l44 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1600 430 0 0 {name=l45 sig_type=std_logic lab=LD}
