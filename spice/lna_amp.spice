* lna_amp: the analog blocks of tenor-lband, trim code as inputs
.subckt lna_amp RFIN RFOUT LS LD IREF REP VMID B5 B4 B3 B2 B1 B0 HALF VDD VSS
xcore G NB LS LD VCAS REP VSS lna_core
xio RFIN G NB LD RFOUT VCAS VMID VSS rf_io
xref VDD PB PC VCAS VSS bias_ref
xdac VDD PB PC B5 B4 B3 B2 B1 B0 HALF NB VSS trim_dac
xsense VDD IREF REP VMID VSS trim_sense
.ends lna_amp
