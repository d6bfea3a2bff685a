v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed part, 68.5 LSB} -40 -320 0 0 0.4 0.4 {}
T {HALF} 760 -320 0 0 0.4 0.4 {}
T {B0} 1160 -320 0 0 0.4 0.4 {}
T {B1} 1560 -320 0 0 0.4 0.4 {}
T {B2} 1960 -320 0 0 0.4 0.4 {}
T {B3} 2360 -320 0 0 0.4 0.4 {}
T {B4} 2760 -320 0 0 0.4 0.4 {}
T {B5} 3160 -320 0 0 0.4 0.4 {}
T {A unit is switched at its cascode gate, which the local switch ties to PC (on) or VDD (off).
The switches carry no DC current, so they add no error to the unit ratio.
The units deliver into ND, MB's cascode drain, and the follower MFOL sets NB one VGS below it.
RZ and CC keep the ND loop stable whether NB carries 2 pF (bypass open) or 14 pF (bypass closed).} -40 960 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -380 -270 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} -380 -240 0 0 {name=p3 lab=PC}
C {devices/ipin.sym} -380 -210 0 0 {name=p4 lab=B5}
C {devices/ipin.sym} -380 -180 0 0 {name=p5 lab=B4}
C {devices/ipin.sym} -380 -150 0 0 {name=p6 lab=B3}
C {devices/ipin.sym} -380 -120 0 0 {name=p7 lab=B2}
C {devices/ipin.sym} -380 -90 0 0 {name=p8 lab=B1}
C {devices/ipin.sym} -380 -60 0 0 {name=p9 lab=B0}
C {devices/ipin.sym} -380 -30 0 0 {name=p10 lab=HALF}
C {devices/opin.sym} -380 0 0 0 {name=p11 lab=NB}
C {devices/iopin.sym} -400 30 0 0 {name=p12 lab=VSS}
C {devices/iopin.sym} -400 60 0 0 {name=p13 lab=ND}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MF L=2 W=2 nf=1 mult=68 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=lf1 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=lf2 lab=PB}
C {devices/lab_pin.sym} 20 -120 0 1 {name=lf3 lab=fixed_tap}
C {devices/lab_pin.sym} 20 -150 0 1 {name=lf4 lab=VDD}
T {unit mirror, long L for matching} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MFC L=0.5 W=4 nf=1 mult=68 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lf5 lab=fixed_tap}
C {devices/lab_pin.sym} -20 0 0 0 {name=lf6 lab=PC}
C {devices/lab_pin.sym} 20 30 0 1 {name=lf7 lab=ND}
C {devices/lab_pin.sym} 20 0 0 1 {name=lf8 lab=VDD}
T {wide cascode, low saturation voltage} 60 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MFH L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=lg1 lab=VDD}
C {devices/lab_pin.sym} 380 -150 0 0 {name=lg2 lab=PB}
C {devices/lab_pin.sym} 420 -120 0 1 {name=lg3 lab=fixed_half_tap}
C {devices/lab_pin.sym} 420 -150 0 1 {name=lg4 lab=VDD}
T {half unit, the 0.5 of 68.5} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MFHC L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lg5 lab=fixed_half_tap}
C {devices/lab_pin.sym} 380 0 0 0 {name=lg6 lab=PC}
C {devices/lab_pin.sym} 420 30 0 1 {name=lg7 lab=ND}
C {devices/lab_pin.sym} 420 0 0 1 {name=lg8 lab=VDD}
T {half of the unit cascode} 460 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 0 {name=MH L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=lh1 lab=VDD}
C {devices/lab_pin.sym} 780 -150 0 0 {name=lh2 lab=PB}
C {devices/lab_pin.sym} 820 -120 0 1 {name=lh3 lab=half_tap}
C {devices/lab_pin.sym} 820 -150 0 1 {name=lh4 lab=VDD}
T {half unit} 860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MHC L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lh5 lab=half_tap}
C {devices/lab_pin.sym} 780 0 0 0 {name=lh6 lab=half_gate}
C {devices/lab_pin.sym} 820 30 0 1 {name=lh7 lab=ND}
C {devices/lab_pin.sym} 820 0 0 1 {name=lh8 lab=VDD}
T {half cascode, switched} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MIPH L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=lh9 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=lh10 lab=HALF}
C {devices/lab_pin.sym} 820 230 0 1 {name=lh11 lab=half_inv}
C {devices/lab_pin.sym} 820 200 0 1 {name=lh12 lab=VDD}
T {local inverter, minimum length} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MINH L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 1 {name=lh13 lab=half_inv}
C {devices/lab_pin.sym} 780 350 0 0 {name=lh14 lab=HALF}
C {devices/lab_pin.sym} 820 380 0 1 {name=lh15 lab=VSS}
C {devices/lab_pin.sym} 820 350 0 1 {name=lh16 lab=VSS}
T {local inverter} 860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MTNH L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=lh17 lab=half_gate}
C {devices/lab_pin.sym} 780 500 0 0 {name=lh18 lab=HALF}
C {devices/lab_pin.sym} 820 530 0 1 {name=lh19 lab=PC}
C {devices/lab_pin.sym} 820 500 0 1 {name=lh20 lab=VSS}
T {pass gate to PC, no DC current} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=MTPH L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 620 0 1 {name=lh21 lab=PC}
C {devices/lab_pin.sym} 780 650 0 0 {name=lh22 lab=half_inv}
C {devices/lab_pin.sym} 820 680 0 1 {name=lh23 lab=half_gate}
C {devices/lab_pin.sym} 820 650 0 1 {name=lh24 lab=VDD}
T {pass gate to PC} 860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MUH L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=lh25 lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=lh26 lab=HALF}
C {devices/lab_pin.sym} 820 830 0 1 {name=lh27 lab=half_gate}
C {devices/lab_pin.sym} 820 800 0 1 {name=lh28 lab=VDD}
T {pulls the cascode off} 860 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=MB0 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l0_1 lab=VDD}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l0_2 lab=PB}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l0_3 lab=bit0_tap}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l0_4 lab=VDD}
T {one unit} 1260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MC0 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l0_5 lab=bit0_tap}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l0_6 lab=bit0_gate}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l0_7 lab=ND}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l0_8 lab=VDD}
T {unit cascode} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l0_9 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l0_10 lab=B0}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l0_11 lab=bit0_inv}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l0_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l0_13 lab=bit0_inv}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l0_14 lab=B0}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l0_15 lab=VSS}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l0_16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MTN0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l0_17 lab=bit0_gate}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l0_18 lab=B0}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l0_19 lab=PC}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l0_20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 650 0 0 {name=MTP0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l0_21 lab=PC}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l0_22 lab=bit0_inv}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l0_23 lab=bit0_gate}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l0_24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MU0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l0_25 lab=VDD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l0_26 lab=B0}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l0_27 lab=bit0_gate}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l0_28 lab=VDD}
T {switch as for HALF} 1260 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -150 0 0 {name=MB1 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l1_1 lab=VDD}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l1_2 lab=PB}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l1_3 lab=bit1_tap}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l1_4 lab=VDD}
T {two units} 1660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l1_5 lab=bit1_tap}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l1_6 lab=bit1_gate}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l1_7 lab=ND}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l1_8 lab=VDD}
T {unit cascodes} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l1_9 lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l1_10 lab=B1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l1_11 lab=bit1_inv}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l1_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l1_13 lab=bit1_inv}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l1_14 lab=B1}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l1_15 lab=VSS}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l1_16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MTN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l1_17 lab=bit1_gate}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l1_18 lab=B1}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l1_19 lab=PC}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l1_20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 650 0 0 {name=MTP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l1_21 lab=PC}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l1_22 lab=bit1_inv}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l1_23 lab=bit1_gate}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l1_24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MU1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l1_25 lab=VDD}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l1_26 lab=B1}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l1_27 lab=bit1_gate}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l1_28 lab=VDD}
T {switch as for HALF} 1660 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -150 0 0 {name=MB2 L=2 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l2_1 lab=VDD}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l2_2 lab=PB}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l2_3 lab=bit2_tap}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l2_4 lab=VDD}
T {four units} 2060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MC2 L=0.5 W=4 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l2_5 lab=bit2_tap}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l2_6 lab=bit2_gate}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l2_7 lab=ND}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l2_8 lab=VDD}
T {unit cascodes} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l2_9 lab=VDD}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l2_10 lab=B2}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l2_11 lab=bit2_inv}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l2_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l2_13 lab=bit2_inv}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l2_14 lab=B2}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l2_15 lab=VSS}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l2_16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MTN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l2_17 lab=bit2_gate}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l2_18 lab=B2}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l2_19 lab=PC}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l2_20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 650 0 0 {name=MTP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 620 0 1 {name=l2_21 lab=PC}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l2_22 lab=bit2_inv}
C {devices/lab_pin.sym} 2020 680 0 1 {name=l2_23 lab=bit2_gate}
C {devices/lab_pin.sym} 2020 650 0 1 {name=l2_24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MU2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l2_25 lab=VDD}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l2_26 lab=B2}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l2_27 lab=bit2_gate}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l2_28 lab=VDD}
T {switch as for HALF} 2060 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -150 0 0 {name=MB3 L=2 W=2 nf=1 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l3_1 lab=VDD}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l3_2 lab=PB}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l3_3 lab=bit3_tap}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l3_4 lab=VDD}
T {eight units} 2460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MC3 L=0.5 W=4 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l3_5 lab=bit3_tap}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l3_6 lab=bit3_gate}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l3_7 lab=ND}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l3_8 lab=VDD}
T {unit cascodes} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l3_9 lab=VDD}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l3_10 lab=B3}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l3_11 lab=bit3_inv}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l3_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l3_13 lab=bit3_inv}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l3_14 lab=B3}
C {devices/lab_pin.sym} 2420 380 0 1 {name=l3_15 lab=VSS}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l3_16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MTN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l3_17 lab=bit3_gate}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l3_18 lab=B3}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l3_19 lab=PC}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l3_20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 650 0 0 {name=MTP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 620 0 1 {name=l3_21 lab=PC}
C {devices/lab_pin.sym} 2380 650 0 0 {name=l3_22 lab=bit3_inv}
C {devices/lab_pin.sym} 2420 680 0 1 {name=l3_23 lab=bit3_gate}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l3_24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MU3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l3_25 lab=VDD}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l3_26 lab=B3}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l3_27 lab=bit3_gate}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l3_28 lab=VDD}
T {switch as for HALF} 2460 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -150 0 0 {name=MB4 L=2 W=2 nf=1 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l4_1 lab=VDD}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l4_2 lab=PB}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l4_3 lab=bit4_tap}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l4_4 lab=VDD}
T {16 units} 2860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MC4 L=0.5 W=4 nf=1 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l4_5 lab=bit4_tap}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l4_6 lab=bit4_gate}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l4_7 lab=ND}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l4_8 lab=VDD}
T {unit cascodes} 2860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l4_9 lab=VDD}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l4_10 lab=B4}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l4_11 lab=bit4_inv}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l4_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 350 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 320 0 1 {name=l4_13 lab=bit4_inv}
C {devices/lab_pin.sym} 2780 350 0 0 {name=l4_14 lab=B4}
C {devices/lab_pin.sym} 2820 380 0 1 {name=l4_15 lab=VSS}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l4_16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=MTN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l4_17 lab=bit4_gate}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l4_18 lab=B4}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l4_19 lab=PC}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l4_20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 650 0 0 {name=MTP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 620 0 1 {name=l4_21 lab=PC}
C {devices/lab_pin.sym} 2780 650 0 0 {name=l4_22 lab=bit4_inv}
C {devices/lab_pin.sym} 2820 680 0 1 {name=l4_23 lab=bit4_gate}
C {devices/lab_pin.sym} 2820 650 0 1 {name=l4_24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=MU4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l4_25 lab=VDD}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l4_26 lab=B4}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l4_27 lab=bit4_gate}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l4_28 lab=VDD}
T {switch as for HALF} 2860 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -150 0 0 {name=MB5 L=2 W=2 nf=1 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l5_1 lab=VDD}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l5_2 lab=PB}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l5_3 lab=bit5_tap}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l5_4 lab=VDD}
T {32 units} 3260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MC5 L=0.5 W=4 nf=1 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l5_5 lab=bit5_tap}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l5_6 lab=bit5_gate}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l5_7 lab=ND}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l5_8 lab=VDD}
T {unit cascodes} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=MIP5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l5_9 lab=VDD}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l5_10 lab=B5}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l5_11 lab=bit5_inv}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l5_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 350 0 0 {name=MIN5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 320 0 1 {name=l5_13 lab=bit5_inv}
C {devices/lab_pin.sym} 3180 350 0 0 {name=l5_14 lab=B5}
C {devices/lab_pin.sym} 3220 380 0 1 {name=l5_15 lab=VSS}
C {devices/lab_pin.sym} 3220 350 0 1 {name=l5_16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=MTN5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l5_17 lab=bit5_gate}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l5_18 lab=B5}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l5_19 lab=PC}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l5_20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 650 0 0 {name=MTP5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 620 0 1 {name=l5_21 lab=PC}
C {devices/lab_pin.sym} 3180 650 0 0 {name=l5_22 lab=bit5_inv}
C {devices/lab_pin.sym} 3220 680 0 1 {name=l5_23 lab=bit5_gate}
C {devices/lab_pin.sym} 3220 650 0 1 {name=l5_24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=MU5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l5_25 lab=VDD}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l5_26 lab=B5}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l5_27 lab=bit5_gate}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l5_28 lab=VDD}
T {switch as for HALF} 3260 180 0 0 0.2 0.2 {}

T {NB follower} 3560 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3600 -150 0 0 {name=MFOL L=0.9 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -180 0 1 {name=l_mfol_0 lab=VDD}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l_mfol_1 lab=ND}
C {devices/lab_pin.sym} 3620 -120 0 1 {name=l_mfol_2 lab=NB}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l_mfol_3 lab=VSS}
T {native, ND 0.2 to 0.3 V above NB} 3660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=RSINK W=0.35 L=87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l_rsink_0 lab=NB}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l_rsink_1 lab=VSS}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l_rsink_2 lab=VSS}
T {about 80 kohm, 9 uA through MFOL} 3640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 -150 0 0 {name=RZ W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 -180 0 1 {name=l_rz_0 lab=ND}
C {devices/lab_pin.sym} 4000 -120 0 1 {name=l_rz_1 lab=nd_zero}
C {devices/lab_pin.sym} 3980 -150 0 0 {name=l_rz_2 lab=VSS}
T {about 2.6 kohm, the ND loop's zero} 4040 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 0 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 -30 0 1 {name=l_cc_0 lab=nd_zero}
C {devices/lab_pin.sym} 4000 30 0 1 {name=l_cc_1 lab=VSS}
T {3.3 pF} 4040 -10 0 0 0.2 0.2 {}
