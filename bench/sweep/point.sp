* LNA sweep point @NAME@
@MODELS@
.include @BOARD@
@PARAMS@
.options sparse
.option num_threads=1
.temp @TEMP@

@CELLS@

* bench supplies; VCAS, VCR, NB and VMID come through the resistance of their real sources
Vdd1 vdd1 0 @VDD@
Vdd2 vdd2 0 @VDD@
Vdd3 vdd3 0 @VDD@
Vcas vcas_src 0 1.2
Vcr vcr_src 0 1.2
Vmid vmid_src 0 @VMID@
Vnb nb_src 0 0.6
Vrep rep 0 @VMID@
Vnd nd 0 1.2
Vbypass bypass 0 0

* Each copy gets its own bias nets, so that no copy loads another's through the decoupling of rf_io.
* The copies follow the trimmed sources through unity-gain VCVS.
.subckt bias_nets vcas_src vcr_src vmid_src nb_src vcas vcr vmid nb
Ecas vcas_copy 0 vcas_src 0 1
Rcas vcas_copy vcas 5k
Ecr vcr_copy 0 vcr_src 0 1
Rcr vcr_copy vcr 5k
Emid vmid_copy 0 vmid_src 0 1
Rmid vmid_copy vmid 20k
Enb nb_copy 0 nb_src 0 1
Rnb nb_copy nb 1k
.ends bias_nets

* S-parameter copy
Xbias1 vcas_src vcr_src vmid_src nb_src vcas1 vcr1 vmid1 nb1 bias_nets
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 100
Xlg1 p1 rfin1 board_lg
Xpad1 rfin1 ls1 ld1 bond_pads
Xio1 rfin1 g1 nb1 ld1 out1 vcas1 vmid1 bypass 0 rf_io
Rg1 g1 gc1 {rgate}
Xcore1 gc1 nb1 nd ls1 ld1 vcas1 x1 xr1 vcr1 rep 0 lna_core
Xls1 ls1 0 board_ls
Xld1 ld1 vdd1 board_choke
Vp2 out1 0 dc 0 ac 0 portnum 2 z0 50

* noise copy, source resistor at 290 K and a noiseless receiver
* ngspice reads a resistor's instance temp 27 degrees high in .noise, so temp=-10.15 is 290 K.
Xbias2 vcas_src vcr_src vmid_src nb_src vcas2 vcr2 vmid2 nb2 bias_nets
Vsig sig 0 dc 0 ac 1
Rsig sig p2 100 temp=-10.15
Xlg2 p2 rfin2 board_lg
Xpad2 rfin2 ls2 ld2 bond_pads
Xio2 rfin2 g2 nb2 ld2 out2 vcas2 vmid2 bypass 0 rf_io
Rg2 g2 gc2 {rgate}
Xcore2 gc2 nb2 nd ls2 ld2 vcas2 x2 xr2 vcr2 rep 0 lna_core
Xls2 ls2 0 board_ls
Xld2 ld2 vdd2 board_choke
Rload out2 0 50 noisy=0

* input impedance for the bound, with Lg removed and the feedback open
* Copy 3 is driven at RFIN through the pad and Cin. Copy 4 is driven at the gate, with Cin shorted
* and no RFIN pad. Both currents are off until the ac run at the end.
Xbias3 vcas_src vcr_src vmid_src nb_src vcas3 vcr3 vmid3 nb3 bias_nets
Iin3 0 rfin3 dc 0 ac 0
Xpad3 rfin3 ls3 ld3 bond_pads
Xio3 rfin3 g3 nb3 ld3 out3 vcas3 vmid3 bypass 0 rf_io
Rg3 g3 gc3 {rgate}
Xcore3 gc3 nb3 nd ls3 ld3 vcas3 x3 xr3 vcr3 rep 0 lna_core_open
Xls3 ls3 0 board_ls
Xld3 ld3 vdd3 board_choke
Rload3 out3 0 50
Xbias4 vcas_src vcr_src vmid_src nb_src vcas4 vcr4 vmid4 nb4 bias_nets
Iin4 0 g4 dc 0 ac 0
Xpad4 0 ls4 ld4 bond_pads
Xio4 g4 g4 nb4 ld4 out4 vcas4 vmid4 bypass 0 rf_io
Rg4 g4 gc4 {rgate}
Xcore4 gc4 nb4 nd ls4 ld4 vcas4 x4 xr4 vcr4 rep 0 lna_core_open
Xls4 ls4 0 board_ls
Xld4 ld4 vdd3 board_choke
Rload4 out4 0 50

.control
set num_threads=1

* trim the core current as the SAR would, put X at its target and hold XR at X as rep_reg does
let vcas_now = 1.2
let vcr_now = 1.2
let vnb_now = 0.6
repeat 12
  op
  let vcas_now = vcas_now + @VX@ - v(x1)
  let vcr_now = vcr_now + v(x1) - v(xr1)
  let vnb_now = vnb_now + 25 * (@ICORE@ + i(vdd1))
  alter vcas dc = $&vcas_now
  alter vcr dc = $&vcr_now
  alter vnb dc = $&vnb_now
end
op
let gm_mr = @m.xcore1.xmr.msky130_fd_pr__nfet_01v8[gm]
let id_mr = @m.xcore1.xmr.msky130_fd_pr__nfet_01v8[id]
let gmid_mr = gm_mr / id_mr
let i_core = -i(vdd1)
let dx = v(xr1) - v(x1)
let ratio = i_core / (16 * id_mr)
echo OP vcas = $&vcas_now
echo OP vcr = $&vcr_now
echo OP vnb = $&vnb_now
echo OP vx = $&v(x1)
echo OP dx = $&dx
echo OP vg = $&v(g1)
echo OP vls = $&v(ls1)
echo OP vld = $&v(ld1)
echo OP i_core = $&i_core
echo OP id_mr = $&id_mr
echo OP gmid_mr = $&gmid_mr
echo OP ratio = $&ratio

* the sign-off benches' frequency grids
sp lin 36 0.7e9 1.4e9
wrdata band.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 100 1e8 1e10
wrdata wide.txt S_1_1 S_2_1 S_1_2 S_2_2
noise v(out2) vsig lin 29 0.7e9 1.4e9
setplot previous
wrdata noise.txt inoise_spectrum

alter vp1 ac = 0
alter vsig ac = 0
alter iin3 ac = 1
alter iin4 ac = 1
ac lin 36 0.7e9 1.4e9
wrdata zin.txt v(rfin3) v(g4)
.endc
.end
