v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=PB}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=PC}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=X}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=XR}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VCR}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
T {input resistors} -40 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=RX W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l_rx_0 lab=X}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l_rx_1 lab=x_in}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l_rx_2 lab=VSS}
T {about 20 kohm, keeps the pair off the RF node} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RXR W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l_rxr_0 lab=XR}
C {devices/lab_pin.sym} 0 30 0 1 {name=l_rxr_1 lab=xr_in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_rxr_2 lab=VSS}
T {matches RX} 40 -10 0 0 0.2 0.2 {}
T {first stage} 360 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MT[3:0] L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l_mt_0 lab=VDD}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l_mt_1 lab=PB}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l_mt_2 lab=tail_tap}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l_mt_3 lab=VDD}
T {4 DAC units, 9.6 uA at tt} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MTC[3:0] L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_mtc_0 lab=tail_tap}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_mtc_1 lab=PC}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_mtc_2 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_mtc_3 lab=VDD}
T {DAC cascodes on PC} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 0 {name=MPX L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l_mpx_0 lab=tail}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l_mpx_1 lab=x_in}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l_mpx_2 lab=first}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l_mpx_3 lab=tail}
T {3 mV offset sigma, more area slows the loop} 860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPR L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_mpr_0 lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_mpr_1 lab=xr_in}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_mpr_2 lab=diode}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_mpr_3 lab=tail}
T {matches MPX} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MNA L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l_mna_0 lab=diode}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l_mna_1 lab=diode}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l_mna_2 lab=VSS}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l_mna_3 lab=VSS}
T {mirror load, long for matching} 1260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_mnb_0 lab=first}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_mnb_1 lab=diode}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_mnb_2 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_mnb_3 lab=VSS}
T {matches MNA} 1260 -20 0 0 0.2 0.2 {}
T {output stage} 1560 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MN2[1:0] L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l_mn2_0 lab=VCR}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l_mn2_1 lab=first}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l_mn2_2 lab=VSS}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l_mn2_3 lab=VSS}
T {twice MNA at twice its current, no systematic offset} 1660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP2[3:0] L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l_mp2_0 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_mp2_1 lab=PB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l_mp2_2 lab=VCR}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l_mp2_3 lab=VDD}
T {no cascode, so VCR can reach VDD} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -150 0 0 {name=RZC W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -180 0 1 {name=l_rzc_0 lab=VCR}
C {devices/lab_pin.sym} 2000 -120 0 1 {name=l_rzc_1 lab=comp_mid}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l_rzc_2 lab=VSS}
T {about 3 kohm, zero into the left half-plane} 2040 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l_cc_0 lab=comp_mid}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l_cc_1 lab=first}
T {0.3 pF Miller} 2040 -10 0 0 0.2 0.2 {}
T {When REP falls to its lower rail, MRC leaves saturation and VCR rails at VDD.
Once the precharge has put REP back at VMID, XR is within 1 mV of X after 70 ns at ss_cold.} -40 420 0 0 0.25 0.25 {}
