tenor-lband lna_core alone, S21 from 100 ohm into 50 ohm
.include bench/board.inc
.option num_threads=1

* supply, cascode and replica bias
vsupply vdd 0 {vdd}
vrep rep 0 {vdd/2}
vcas vcas 0 1.6
vcr vcr 0 1.2

* bias current into ND, NB follower and Rb to G
* The follower stands in for trim_dac's native one, which holds ND about 0.15 V above NB.
ibias 0 nd 250u
efollow nb_ideal 0 nd 0 1
vfollow nb_ideal nb 0.15
rb nb g 50k

* ports, board parts, pads and DC blocks
vport1 p1 0 dc 0 ac 1 portnum 1 z0 100
xlg p1 rfin board_lg
cin rfin g 21.9p
vport2 out 0 dc 0 ac 0 portnum 2 z0 50
cout ld out 0.95p
xchoke vdd ld board_choke
xls ls 0 board_ls
xpads rfin ls ld bond_pads

* M1's gate resistance, 687 ohm a finger over 160 fingers, which extraction does not see
rgate g gc 4.3
xcore gc nb nd ls ld vcas x xr vcr rep 0 lna_core

.control
set num_threads=1

* trim to 4.0 mA in the core, X to 0.45 V and XR onto X
let ib_now = 250e-6
let vcas_now = 1.6
let vcr_now = 1.2
repeat 6
  op
  let ib_now = ib_now * 4e-3 / -i(vsupply)
  let vcas_now = vcas_now + 0.45 - v(x)
  let vcr_now = vcr_now + v(x) - v(xr)
  alter ibias dc = $&ib_now
  alter vcas dc = $&vcas_now
  alter vcr dc = $&vcr_now
end
op
let core_ma = -i(vsupply) * 1e3
let x_v = v(x)
let xr_minus_x_mv = (v(xr) - v(x)) * 1e3
echo "core_ma = $&core_ma"
echo "x_v = $&x_v"
echo "xr_minus_x_mv = $&xr_minus_x_mv"

sp lin 36 0.7e9 1.4e9
let s21_db = db(S_2_1)
let s21_min_db = vecmin(s21_db)
echo "s21_min_db = $&s21_min_db"
.endc
.end
