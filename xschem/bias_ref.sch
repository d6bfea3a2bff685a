v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {self-biased VGS/R loop} -40 -300 0 0 0.4 0.4 {}
T {start-up} 760 -300 0 0 0.4 0.4 {}
T {PB and PC for the DAC} 1160 -300 0 0 0.4 0.4 {}
T {VCAS} 1760 -300 0 0 0.4 0.4 {}
T {The native follower M2 keeps sense_drain within 0.2 V of loop_gate, so M5 and M6
see about the same VSD down to 1.71 V.} -40 420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=VDD}
C {devices/opin.sym} -280 -230 0 0 {name=p2 lab=PB}
C {devices/opin.sym} -280 -200 0 0 {name=p3 lab=PC}
C {devices/opin.sym} -280 -170 0 0 {name=p4 lab=VCAS}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M6 L=2 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=loop_gate}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=loop_gate}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
T {wide, weak inversion for headroom} 60 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M2 L=0.9 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=loop_gate}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=sense_drain}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=sense_gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {native, low VGS on top of M1} 60 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R1 W=1 L=268 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l9 lab=sense_gate}
C {devices/lab_pin.sym} 0 180 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l11 lab=VSS}
T {VGS(M1)/R1, about 9.5 uA at tt} 60 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=M5 L=2 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l13 lab=loop_gate}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l14 lab=sense_drain}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l15 lab=VDD}
T {matches M6} 360 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=M1 L=4 W=2.25 nf=1 mult=1 ad=0.653 as=0.653 pd=5.08 ps=5.08 nrd=0.129 nrs=0.129 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l16 lab=sense_drain}
C {devices/lab_pin.sym} 280 150 0 0 {name=l17 lab=sense_gate}
C {devices/lab_pin.sym} 320 180 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l19 lab=VSS}
T {17 uA per square, just above ZTC} 360 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l20 lab=sense_drain}
C {devices/lab_pin.sym} 300 330 0 1 {name=l21 lab=VSS}
T {dominant pole of the loop} 340 290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M7 L=15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l24 lab=start}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l25 lab=VDD}
T {weak pull-up, 0.5 uA, L=15 as the kit's ss model of L=20 is invalid} 860 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l26 lab=start}
C {devices/lab_pin.sym} 780 0 0 0 {name=l27 lab=sense_gate}
C {devices/lab_pin.sym} 820 30 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l29 lab=VSS}
T {outruns M7 once the loop runs} 860 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 1 {name=l30 lab=loop_gate}
C {devices/lab_pin.sym} 780 150 0 0 {name=l31 lab=start}
C {devices/lab_pin.sym} 820 180 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 820 150 0 1 {name=l33 lab=VSS}
T {pulls loop_gate from the zero state} 860 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=MP[3:0] L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l35 lab=PB}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l36 lab=pb_tap}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l37 lab=VDD}
T {four DAC units, LSB = I/4} 1260 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPC[3:0] L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l38 lab=pb_tap}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l39 lab=PC}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l40 lab=PB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l41 lab=VDD}
T {same cascode as the DAC units} 1260 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 150 0 0 {name=M3 L=4 W=2.25 nf=1 mult=1 ad=0.653 as=0.653 pd=5.08 ps=5.08 nrd=0.129 nrs=0.129 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l42 lab=PB}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l43 lab=sense_gate}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l45 lab=VSS}
T {copy of M1} 1260 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -150 0 0 {name=M10 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l47 lab=PC}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l48 lab=PC}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l49 lab=VDD}
T {unit mirrors get 0.35 to 0.4 V VSD} 1560 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 150 0 0 {name=M4 L=4 W=1.125 nf=1 mult=1 ad=0.326 as=0.326 pd=2.83 ps=2.83 nrd=0.258 nrs=0.258 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l50 lab=PC}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l51 lab=sense_gate}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l53 lab=VSS}
T {half of M1} 1560 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -150 0 0 {name=M11[2:0] L=2 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l55 lab=loop_gate}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l56 lab=VCAS}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l57 lab=VDD}
T {three copies of M6, 28 uA at tt} 1860 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M12 L=0.18 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l58 lab=VCAS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l59 lab=VCAS}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l60 lab=x_copy}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l61 lab=VSS}
T {M2's VGS at 27 uA, narrow so at 65 uA/um} 1860 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1820 150 0 0 {name=R2 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l62 lab=x_copy}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1800 150 0 0 {name=l64 lab=VSS}
T {x_copy near 0.45 V, ratio to R1} 1860 140 0 0 0.2 0.2 {}
T {At ss, VCAS comes within 0.16 V of VDD and M11 leaves saturation, which holds X at 0.54 V there.
M12 tracks M2 at a fixed density, but its current follows R1 over the corners.} 1760 420 0 0 0.25 0.25 {}
