v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cin: 21.9 pF, part of the input match} -60 -140 0 0 0.3 0.3 {}
T {Rb: 50 kohm, noise well below M1} 340 -140 0 0 0.3 0.3 {}
T {Cout: 0.95 pF, L-section with the choke} 740 -140 0 0 0.3 0.3 {}
T {decoupling: NB 2 pF, VMID 3 pF, VCAS only 1 pF since more lowers K near 2.3 GHz} 1140 -140 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=G}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=NB}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=LD}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=RFOUT}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VCAS}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VMID}
C {iopin.sym} -400 80 0 0 {name=p8 lab=BYPASS}
C {iopin.sym} -400 120 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CIN model=cap_mim_m3_1 W=104.5 L=104.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=G}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RB
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=G}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=COUT model=cap_mim_m3_1 W=21.64 L=21.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l6 sig_type=std_logic lab=LD}
C {lab_pin.sym} 800 30 0 0 {name=l7 sig_type=std_logic lab=RFOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CNB model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l8 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1200 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=CVCAS model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 0 {name=l10 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1350 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CVMID model=cap_mim_m3_1 W=38.58 L=38.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l12 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1500 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {bypass of Rb during the search} 340 160 0 0 0.3 0.3 {}
T {2.7 kohm at ss_cold with NB at 0.84 V, so G follows NB through Cin and Cf within 0.1 us} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MBYP
L=0.15
W=10
nf=2
ad=1.45
as=2.9
pd=10.58
ps=21.16
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 170 0 1 {name=l20 sig_type=std_logic lab=G}
C {lab_pin.sym} 380 200 0 0 {name=l21 sig_type=std_logic lab=BYPASS}
C {lab_pin.sym} 420 230 0 1 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
