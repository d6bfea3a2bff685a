* Replica mismatch sample @SEED@ at @CORNER@
@MODELS@
.include @BOARD@
.options sparse
.option num_threads=1
.option seed=@SEED@
.temp @TEMP@

.include @CORE@
.include @IO@

Vdd vdd 0 @VDD@
Vcas vcas 0 1.5
Vcr vcr 0 1.5
Vrep rep 0 @VMID@
Vmid vmid 0 @VMID@
Vnd nd 0 1.2
Vnb nb_src 0 0.75
Rnb nb_src nb 1k
Vbypass bypass 0 0
Xcore g nb nd ls ld vcas x xr vcr rep 0 lna_core
Xls ls 0 board_ls
Xld ld vdd board_choke
Xio rfin g nb ld out vcas vmid bypass 0 rf_io
Rsource rfin 0 100
Rload out 0 50

.control
set num_threads=1

* trim to 4.0 mA, X at 0.5 V and XR at X as rep_reg holds it; the draw is made at parse time and stays fixed
let vcas_now = 1.5
let vcr_now = 1.5
let vnb_now = 0.75
repeat 12
  op
  let vcas_now = vcas_now + 0.5 - v(x)
  let vcr_now = vcr_now + v(x) - v(xr)
  let vnb_now = vnb_now + 25 * (4e-3 + i(vdd))
  alter vcas dc = $&vcas_now
  alter vcr dc = $&vcr_now
  alter vnb dc = $&vnb_now
end
op
let i_m1 = -i(vdd)
let i_mr = -i(vrep)
let ratio = i_m1 / (16 * i_mr)
let dx = v(xr) - v(x)
echo MC i_m1 = $&i_m1
echo MC i_mr = $&i_mr
echo MC ratio = $&ratio
echo MC dx = $&dx
.endc
.end
