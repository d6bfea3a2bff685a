* LNA sweep point @NAME@
@MODELS@
.include @BOARD@
@PARAMS@
.options sparse
.option num_threads=1
.temp @TEMP@

@CELLS@

* bench supplies; VCAS and VMID come through the resistance of their real sources
Vdd1 vdd1 0 @VDD@
Vdd2 vdd2 0 @VDD@
Vcas vcas_src 0 1.2
Rcas vcas_src vcas 5k
Vmid vmid_src 0 @VMID@
Rmid vmid_src vmid 20k
Vrep rep 0 @VMID@
Ib1 0 nb1 250u
Ib2 0 nb2 250u

* S-parameter copy
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 100
Xlg1 p1 rfin1 board_lg
Xio1 rfin1 g1 nb1 ld1 out1 vcas vmid 0 rf_io
Xcore1 g1 nb1 ls1 ld1 vcas rep 0 lna_core
Xls1 ls1 0 board_ls
Xld1 ld1 vdd1 board_choke
Vp2 out1 0 dc 0 ac 0 portnum 2 z0 50

* noise copy, source resistor at 290 K and a noiseless receiver
* ngspice reads a resistor's instance temp 27 degrees high in .noise, so temp=-10.15 is 290 K.
Vsig sig 0 dc 0 ac 1
Rsig sig p2 100 temp=-10.15
Xlg2 p2 rfin2 board_lg
Xio2 rfin2 g2 nb2 ld2 out2 vcas vmid 0 rf_io
Xcore2 g2 nb2 ls2 ld2 vcas rep 0 lna_core
Xls2 ls2 0 board_ls
Xld2 ld2 vdd2 board_choke
Rload out2 0 50 noisy=0

.control
set num_threads=1

* trim the bias to 4.0 mA in M1 as the SAR would, and set VCAS so that X sits at 0.5 V
let vcas_now = 1.2
let ib_now = 250e-6
repeat 4
  op
  let vcas_now = vcas_now + 0.5 - v(xcore1.x)
  let ib_now = ib_now * 4e-3 / -i(vdd1)
  alter vcas dc = $&vcas_now
  alter ib1 dc = $&ib_now
  alter ib2 dc = $&ib_now
end
op
let gm_mr = @m.xcore1.xmr.msky130_fd_pr__nfet_01v8[gm]
let id_mr = @m.xcore1.xmr.msky130_fd_pr__nfet_01v8[id]
let gmid_mr = gm_mr / id_mr
let i_core = -i(vdd1)
let dx = v(xcore1.xr) - v(xcore1.x)
echo OP vcas = $&vcas_now
echo OP ib = $&ib_now
echo OP vx = $&v(xcore1.x)
echo OP dx = $&dx
echo OP vg = $&v(g1)
echo OP vls = $&v(ls1)
echo OP vld = $&v(ld1)
echo OP i_core = $&i_core
echo OP id_mr = $&id_mr
echo OP gmid_mr = $&gmid_mr

sp lin 15 0.7e9 1.4e9
wrdata band.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 20 1e8 1e10
wrdata wide.txt S_1_1 S_2_1 S_1_2 S_2_2
noise v(out2) vsig lin 15 0.7e9 1.4e9
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
