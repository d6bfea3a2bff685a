v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with a resistor-loaded preamp and a NOR SR latch} -400 -300 0 0 0.4 0.4 {}
T {The preamp keeps the latch's channel charge off INP (a 100 kohm node).} -400 -250 0 0 0.25 0.25 {}
T {Inverters isolate the latch nodes from the SR latch, whose load changes with its state.} -400 -220 0 0 0.25 0.25 {}
T {Cslow keeps decisions near 1 ns. A faster latch was decided wrongly by ngspice's 0.1 ns trapezoidal steps.} -400 -190 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -400 -50 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -400 0 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 50 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 100 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=Rload_n
L=144
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=amp_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {150k load, gain near 7} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=Rload_p
L=144
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=amp_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {150k load, gain near 7} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mamp_p
L=1
W=4
nf=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l7 sig_type=std_logic lab=amp_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l8 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l9 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {4/1 for 2 mV offset sigma} 40 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mamp_n
L=1
W=4
nf=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 0 {name=l11 sig_type=std_logic lab=amp_p}
C {devices/lab_pin.sym} 280 300 0 0 {name=l12 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 330 0 0 {name=l13 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 320 300 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {4/1 for 2 mV offset sigma} 340 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=Rtail
L=38
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l15 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 0 630 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {40k tail, about 5 uA} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mpre_lp
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 30 0 0 {name=l20 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 720 0 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {small precharge, 100 ns to spare} 740 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mcross_pp
L=0.3
W=2
nf=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l23 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l24 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 920 0 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {2/0.3, matched to the nfet pair} 940 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=Mcross_pn
L=0.3
W=2
nf=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l27 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l28 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {2/0.3, matched to the nfet pair} 1140 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mpre_ln
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l31 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l32 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {small precharge, 100 ns to spare} 1340 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mpre_dp
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 300 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 330 0 0 {name=l36 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 720 300 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {clears the last decision} 740 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=Mcross_np
L=0.3
W=2
nf=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 270 0 0 {name=l38 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 880 300 0 0 {name=l39 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 920 330 0 0 {name=l40 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 920 300 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {2/0.3, latch offset below 10 mV} 940 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=Mcross_nn
L=0.3
W=2
nf=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l42 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l43 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l44 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {2/0.3, latch offset below 10 mV} 1140 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=Mpre_dn
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l47 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l48 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {clears the last decision} 1340 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=Min_p
L=0.5
W=2
nf=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 0 0 {name=l50 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 880 600 0 0 {name=l51 sig_type=std_logic lab=amp_p}
C {devices/lab_pin.sym} 920 630 0 0 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 600 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {2/0.5, offset divided by preamp gain} 940 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=Min_n
L=0.5
W=2
nf=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l54 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l55 sig_type=std_logic lab=amp_n}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l56 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {2/0.5, offset divided by preamp gain} 1140 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=Mtail
L=0.15
W=2
nf=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l58 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 900 0 0 {name=l59 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {strong switch, sub-ns decision} 1040 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Minv_pp
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l63 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l64 sig_type=std_logic lab=latch_pb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {small, light latch load} 1640 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Minv_pn
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l66 sig_type=std_logic lab=latch_pb}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l67 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {small, light latch load} 1640 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Minv_np
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l71 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l72 sig_type=std_logic lab=latch_nb}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {small, light latch load} 1840 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=Minv_nn
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l74 sig_type=std_logic lab=latch_nb}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l75 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {small, light latch load} 1840 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mnor_o1p
L=0.15
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l79 sig_type=std_logic lab=latch_nb}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l80 sig_type=std_logic lab=nor_out_mid}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l81 sig_type=std_logic lab=VDD}
T {stacked pull-up, drives one flop} 2140 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=Mnor_o2p
L=0.15
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l82 sig_type=std_logic lab=nor_out_mid}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l83 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l84 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l85 sig_type=std_logic lab=VDD}
T {stacked pull-up, drives one flop} 2140 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=Mnor_o1n
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 420 0 0 {name=l86 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l87 sig_type=std_logic lab=latch_nb}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {minimum pull-down} 2140 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 650 0 0 {name=Mnor_o2n
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 620 0 0 {name=l90 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l91 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 2120 680 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 650 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {minimum pull-down} 2140 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=Mnor_b1p
L=0.15
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l95 sig_type=std_logic lab=latch_pb}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l96 sig_type=std_logic lab=nor_b_mid}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l97 sig_type=std_logic lab=VDD}
T {mirror of the OUT gate} 2440 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=Mnor_b2p
L=0.15
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l98 sig_type=std_logic lab=nor_b_mid}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l99 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l100 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l101 sig_type=std_logic lab=VDD}
T {mirror of the OUT gate} 2440 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 450 0 0 {name=Mnor_b1n
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l102 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l103 sig_type=std_logic lab=latch_pb}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {minimum pull-down} 2440 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 650 0 0 {name=Mnor_b2n
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 620 0 0 {name=l106 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 2380 650 0 0 {name=l107 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2420 680 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 650 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {minimum pull-down} 2440 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=Cload_n model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l110 sig_type=std_logic lab=amp_n}
C {devices/lab_pin.sym} 500 30 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {soaks latch kickback, tau 8 ns} 520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=Cload_p model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l112 sig_type=std_logic lab=amp_p}
C {devices/lab_pin.sym} 500 330 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {soaks latch kickback, tau 8 ns} 520 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -200 0 0 {name=Cslow_p model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -230 0 0 {name=l114 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1450 -170 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {slows regeneration for the simulator} 1470 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -200 0 0 {name=Cslow_n model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -230 0 0 {name=l116 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1650 -170 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {slows regeneration for the simulator} 1670 -210 0 0 0.2 0.2 {}
