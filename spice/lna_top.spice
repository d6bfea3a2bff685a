* lna_top: analog blocks, comparator and calibration logic
* The half-LSB unit follows DONE, so the search truncates and the final code rounds.
.subckt lna_top RFIN RFOUT LS LD IREF CLK RST_N DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS
xamp RFIN RFOUT LS LD IREF REP VMID CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE BYPASS PRECHARGE VDD VSS lna_amp
xcmp VDD CMP_CLK REP VMID CMP VSS strongarm
xcal CLK RST_N CMP CMP_CLK DONE BYPASS PRECHARGE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS lna_cal
.ends lna_top
