v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF mirror} -40 -300 0 0 0.4 0.4 {}
T {VMID} 760 -300 0 0 0.4 0.4 {}
T {R1 drops about 0.33 V at 250 uA, which puts the mirror devices at that VSD
and lets the cascodes share one diode (wide-swing cascode).} -40 300 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -230 0 0 {name=p2 lab=IREF}
C {devices/iopin.sym} -280 -200 0 0 {name=p3 lab=REP}
C {devices/iopin.sym} -280 -170 0 0 {name=p4 lab=VMID}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=PRECHARGE}
C {devices/iopin.sym} -300 -110 0 0 {name=p6 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MI[9:0] L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=mirror_gate}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=input_tap}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
T {long L for a 1:1 copy} 60 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MIC[9:0] L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=input_tap}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=mirror_gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {cascode, short L for headroom} 60 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R1 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l9 lab=mirror_gate}
C {devices/lab_pin.sym} 0 180 0 1 {name=l10 lab=IREF}
C {devices/lab_pin.sym} -20 150 0 0 {name=l11 lab=VSS}
T {cascode bias drop, 1.3 kohm} 40 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MO[9:0] L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l13 lab=mirror_gate}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l14 lab=output_tap}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l15 lab=VDD}
T {matches MI} 460 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MOC[9:0] L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l16 lab=output_tap}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 420 30 0 1 {name=l18 lab=REP}
C {devices/lab_pin.sym} 420 0 0 1 {name=l19 lab=VDD}
T {matches MIC, high output impedance} 460 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 -150 0 0 {name=R2 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l21 lab=VMID}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l22 lab=VSS}
T {equal halves, about 49 kohm} 840 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l23 lab=VMID}
C {devices/lab_pin.sym} 800 30 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 lab=VSS}
T {same as R2} 840 -10 0 0 0.2 0.2 {}
T {REP precharge} 1160 -300 0 0 0.4 0.4 {}
T {Its own divider, so that the imbalance it sinks never drags VMID} 1160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -150 0 0 {name=R4 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -180 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1200 -120 0 1 {name=l41 lab=precharge_level}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l42 lab=VSS}
T {about 33 kohm each} 1240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R5 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l43 lab=precharge_level}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l45 lab=VSS}
T {transmission gate onto REP} 1560 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l50 lab=REP}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l51 lab=PRECHARGE}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l52 lab=precharge_level}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l54 lab=REP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l55 lab=precharge_n}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l56 lab=precharge_level}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -150 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l59 lab=PRECHARGE}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l60 lab=precharge_n}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l62 lab=precharge_n}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l63 lab=PRECHARGE}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l65 lab=VSS}
