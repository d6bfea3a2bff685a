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
Vcas vcas_src 0 1.2
Rcas vcas_src vcas 5k
Vcr vcr_src 0 1.2
Rcr vcr_src vcr 5k
Vmid vmid_src 0 @VMID@
Rmid vmid_src vmid 20k
Vrep rep 0 @VMID@
Vnd nd 0 1.2
Vnb nb_src 0 0.6
Rnb nb_src nb 1k
Vbypass bypass 0 0

* S-parameter copy
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 100
Xlg1 p1 rfin1 board_lg
Xpad1 rfin1 ls1 ld1 bond_pads
Xio1 rfin1 g1 nb ld1 out1 vcas vmid bypass 0 rf_io
Rg1 g1 gc1 {rgate}
Xcore1 gc1 nb nd ls1 ld1 vcas x1 xr1 vcr rep 0 lna_core
Xls1 ls1 0 board_ls
Xld1 ld1 vdd1 board_choke
Vp2 out1 0 dc 0 ac 0 portnum 2 z0 50

* noise copy, source resistor at 290 K and a noiseless receiver
* ngspice reads a resistor's instance temp 27 degrees high in .noise, so temp=-10.15 is 290 K.
Vsig sig 0 dc 0 ac 1
Rsig sig p2 100 temp=-10.15
Xlg2 p2 rfin2 board_lg
Xpad2 rfin2 ls2 ld2 bond_pads
Xio2 rfin2 g2 nb ld2 out2 vcas vmid bypass 0 rf_io
Rg2 g2 gc2 {rgate}
Xcore2 gc2 nb nd ls2 ld2 vcas x2 xr2 vcr rep 0 lna_core
Xls2 ls2 0 board_ls
Xld2 ld2 vdd2 board_choke
Rload out2 0 50 noisy=0

.control
set num_threads=1

* trim the bias to 4.0 mA in M1 as the SAR would, put X at 0.5 V and hold XR at X as rep_reg does
let vcas_now = 1.2
let vcr_now = 1.2
let vnb_now = 0.6
repeat 12
  op
  let vcas_now = vcas_now + @VX@ - v(x1)
  let vcr_now = vcr_now + v(x1) - v(xr1)
  let vnb_now = vnb_now + 25 * (4e-3 + i(vdd1))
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

sp lin 15 0.7e9 1.4e9
wrdata band.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 20 1e8 1e10
wrdata wide.txt S_1_1 S_2_1 S_1_2 S_2_2
noise v(out2) vsig lin 15 0.7e9 1.4e9
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
