* Board parts outside the IP: ideal L with the series R of its Q at 1 GHz
.param lg_nh=10.7 ls_nh=0.99 ld_nh=30.8

* Lg, Q = 30
.subckt board_lg a b
L1 a m {lg_nh*1e-9}
R1 m b {6.283185*lg_nh/30}
.ends board_lg

* Ls, Q = 15
.subckt board_ls a b
L1 a m {ls_nh*1e-9}
R1 m b {6.283185*ls_nh/15}
.ends board_ls

* load choke, Q = 10
.subckt board_choke a b
L1 a m {ld_nh*1e-9}
R1 m b {6.283185*ld_nh/10}
.ends board_choke

* bond pads of RFIN, LS and LD
.subckt bond_pads rfin ls ld
C1 rfin 0 150f
C2 ls 0 150f
C3 ld 0 150f
.ends bond_pads
