* supply, reference and code sources of the small-signal benches
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.1
iref iref 0 dc 250u
rref iref 0 10meg
cref iref 0 5p
vb5 b5_source 0 dc 0
vb4 b4_source 0 dc 0
vb3 b3_source 0 dc 0
vb2 b2_source 0 dc 0
vb1 b1_source 0 dc 0
vb0 b0_source 0 dc 0
vhalf half_source 0 dc 0
rb5 b5_source b5 1k
rb4 b4_source b4 1k
rb3 b3_source b3 1k
rb2 b2_source b2 1k
rb1 b1_source b1 1k
rb0 b0_source b0 1k
rhalf half_source half 1k

* bypass open and no precharge, as after calibration
vcontrol control_source 0 dc 0
rbypass control_source bypass 1k
rprecharge control_source precharge 1k

* board, pads and chip
xlg port1 rfin board_lg
xpads rfin ls ld bond_pads
xdut rfin rfout ls ld iref rep vmid b5 b4 b3 b2 b1 b0 half bypass precharge vdd 0 lna_amp
xls ls 0 board_ls
xchoke vdd ld board_choke
