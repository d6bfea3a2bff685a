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
Vrep rep 0 @VMID@
Vmid vmid 0 @VMID@
Ib 0 nb 250u
Xcore g nb ls ld vcas rep 0 lna_core
Xls ls 0 board_ls
Xld ld vdd board_choke
Xio rfin g nb ld out vcas vmid 0 rf_io
Rsource rfin 0 100
Rload out 0 50

.control
set num_threads=1

* set VCAS so that X sits at 0.5 V; the draw is made at parse time and stays fixed
let vcas_now = 1.5
repeat 3
  op
  let vcas_now = vcas_now + 0.5 - v(xcore.x)
  alter vcas dc = $&vcas_now
end
op
let i_m1 = -i(vdd)
let i_mr = -i(vrep)
let ratio = i_m1 / (16 * i_mr)
let dx = v(xcore.xr) - v(xcore.x)
echo MC i_m1 = $&i_m1
echo MC i_mr = $&i_mr
echo MC ratio = $&ratio
echo MC dx = $&dx
.endc
.end
