* lna_amp: the analog blocks of tenor-lband, trim code as inputs
.subckt lna_amp RFIN RFOUT LS LD IREF REP VMID B5 B4 B3 B2 B1 B0 HALF BYPASS PRECHARGE VDD VSS

* M1's gate resistance, which a capacitance-only extraction never sees
* Each 5 um finger is contacted at one end: 48.2 ohm/sq over 5/0.15 squares, a third of it distributed,
* plus about 152 ohm of poly contact, so 687 ohm a finger and 160 fingers in parallel.
.param rgate_finger = {48.2 * 5 / 0.15 / 3 + 152}
rgate G GC {rgate_finger / 160}

xcore GC NB ND LS LD VCAS X XR VCR REP VSS lna_core
xio RFIN G NB LD RFOUT VCAS VMID BYPASS VSS rf_io
xref VDD PB PC VCAS VSS bias_ref
xdac VDD PB PC B5 B4 B3 B2 B1 B0 HALF ND NB VSS trim_dac
xreg VDD PB PC X XR VCR VSS rep_reg
xsense VDD IREF REP VMID PRECHARGE VSS trim_sense
.ends lna_amp
