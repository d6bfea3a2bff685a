tenor-lband strongarm on REP from trim_sense's mirror, IREF a tenth of an LSB either side of balance
.include spice/lna_amp.spice
.include bench/board.inc
.option num_threads=1
.option method=gear

* code of the slot before the strobe (previous) and of the slot under test (trial), as levels
.param iref_test=250u t_slot=500n
.param previous5=0 previous4=0 previous3=0 previous2=0 previous1=0 previous0=0
.param trial5=0 trial4=0 trial3=0 trial2=0 trial1=0 trial0=0

* supply with the board's decoupling
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.1
cboard vdd 0 10n

* reference current, sunk by the bench
iref iref 0 dc {iref_test}
rref iref 0 10meg
cref iref 0 5p

* code from the SAR's flops, through 1k, changing at the start of the slot under test
vb5 b5_source 0 dc {previous5} pwl(0 {previous5} {t_slot} {previous5} {t_slot+0.5n} {trial5})
vb4 b4_source 0 dc {previous4} pwl(0 {previous4} {t_slot} {previous4} {t_slot+0.5n} {trial4})
vb3 b3_source 0 dc {previous3} pwl(0 {previous3} {t_slot} {previous3} {t_slot+0.5n} {trial3})
vb2 b2_source 0 dc {previous2} pwl(0 {previous2} {t_slot} {previous2} {t_slot+0.5n} {trial2})
vb1 b1_source 0 dc {previous1} pwl(0 {previous1} {t_slot} {previous1} {t_slot+0.5n} {trial1})
vb0 b0_source 0 dc {previous0} pwl(0 {previous0} {t_slot} {previous0} {t_slot+0.5n} {trial0})
vhalf half_source 0 dc 0
rb5 b5_source b5 1k
rb4 b4_source b4 1k
rb3 b3_source b3 1k
rb2 b2_source b2 1k
rb1 b1_source b1 1k
rb0 b0_source b0 1k
rhalf half_source half 1k

* Rb bypassed during the search
vbypass bypass_source 0 dc {vdd}
rbypass bypass_source bypass 1k

* two slots of 100 ns cycles: PRECHARGE for one cycle, two of integration, CMP_CLK for one
vprecharge precharge_source 0 dc 0 pulse(0 {vdd} {t_slot-400n} 0.5n 0.5n 99.5n 400n 2)
rprecharge precharge_source precharge 1k
vstrobe strobe_source 0 dc 0 pulse(0 {vdd} {t_slot-100n} 0.5n 0.5n 99.5n 400n 2)
rstrobe strobe_source cmp_clk 200

* board, pads and chip, ports terminated
rport port1 0 100
rload rfout 0 50
xlg port1 rfin board_lg
xpads rfin ls ld bond_pads
xdut rfin rfout ls ld iref rep vmid b5 b4 b3 b2 b1 b0 half bypass precharge vdd 0 lna_amp
xls ls 0 board_ls
xchoke vdd ld board_choke
xcmp vdd cmp_clk rep vmid cmp 0 strongarm
* D input of the flop that samples CMP
ccmp cmp 0 5f

.include bench/trim.inc
.control
let supply = v(vdd)
set vhigh = "$&supply"
set kept = $code
alter vhalf dc = 0

* slots as previous code, trial code and sign of the IREF step from balance
* 1-2 after a settled slot at the kept code, 3-6 after a slot at code 63 or 0 that railed REP,
* 7-10 after a slot 16 codes away, the largest step that the SAR makes between slots
let below = $kept - 16
if below < 0
  let below = 0
end
let over = $kept + 16
if over > 63
  let over = 63
end
set below = "$&below"
set over = "$&over"
set wrong = 0
set last_trial = 99
foreach slot 1 2 3 4 5 6 7 8 9 10
  set previous = $kept
  set trial = $kept
  set sign = 1
  if $slot = 3
    set previous = 63
  end
  if $slot = 4
    set previous = 0
  end
  if $slot = 5
    set previous = 0
  end
  if $slot = 6
    set previous = 63
  end
  if $slot > 6
    set previous = $below
  end
  if $slot > 8
    set previous = $over
  end
  if $slot = 2
    set sign = -1
  end
  if $slot = 4
    set sign = -1
  end
  if $slot = 6
    set sign = -1
  end
  if $slot = 8
    set sign = -1
  end
  if $slot = 10
    set sign = -1
  end
  let want = ($sign + 1) / 2
  set want = "$&want"

  * IREF at which the replica balances the mirror, at the trial code and the code above, on operating points
  let changed = abs($trial - $last_trial)
  if changed > 0.5
    set last_trial = $trial
    let above = $trial + 1
    if $trial = 63
      let above = 62
    end
    set above = "$&above"
    foreach code_now $trial $above
      reset
      alter vhalf dc = 0
      foreach bit 5 4 3 2 1 0
        let level_v = (floor($code_now / 2^$bit) - 2 * floor($code_now / 2^($bit + 1))) * $vhigh
        alter vb$bit dc = $&level_v
      end
      * REP above VMID: the mirror outruns the replica, so IREF is above balance
      set iref_low = 150e-6
      set iref_high = 350e-6
      repeat 18
        let middle = ($iref_low + $iref_high) / 2
        set iref_middle = "$&middle"
        alter iref dc = $iref_middle
        op
        if v(rep) > v(vmid)
          set iref_high = $iref_middle
        else
          set iref_low = $iref_middle
        end
      end
      let balance = ($iref_low + $iref_high) / 2
      set balance_above = "$&balance"
      if $code_now = $trial
        set balance_trial = "$&balance"
      end
    end
    let lsb = abs($balance_above - $balance_trial)
    set lsb = "$&lsb"
    let balance_ua = $balance_trial * 1e6
    let lsb_pct = $lsb / $balance_trial * 100
    echo "BALANCE $trial iref_ua $&balance_ua lsb_pct $&lsb_pct"
    if $trial = $kept
      echo "iref_balance_ua = $&balance_ua"
      echo "iref_lsb_pct = $&lsb_pct"
    end
  end

  * the slot: PRECHARGE, two cycles of integration, the strobe, CMP read before the next CLK edge
  let test = $balance_trial + $sign * 0.1 * $lsb
  set iref_test = "$&test"
  alterparam iref_test = $iref_test
  foreach bit 5 4 3 2 1 0
    let level_v = (floor($previous / 2^$bit) - 2 * floor($previous / 2^($bit + 1))) * $vhigh
    alterparam previous$bit = $&level_v
    let level_v = (floor($trial / 2^$bit) - 2 * floor($trial / 2^($bit + 1))) * $vhigh
    alterparam trial$bit = $&level_v
  end
  reset
  tran 0.2n 900n
  let half_vdd = $vhigh / 2
  meas tran before find v(cmp) at = 495n
  meas tran after find v(cmp) at = 895n
  meas tran rep_precharged find v(rep) at = 600n
  meas tran rep_strobe find v(rep) at = 799n
  meas tran vmid_strobe find v(vmid) at = 799n
  let code_before = 0
  let code_after = 0
  foreach bit 5 4 3 2 1 0
    meas tran level_before find v(b$bit) at = 10n
    meas tran level_after find v(b$bit) at = 895n
    let code_before = code_before + 2^$bit * (level_before gt half_vdd)
    let code_after = code_after + 2^$bit * (level_after gt half_vdd)
  end
  let cmp_before = before gt half_vdd
  let cmp_after = after gt half_vdd
  let precharged_mv = (rep_precharged - vmid_strobe) * 1e3
  let strobe_mv = (rep_strobe - vmid_strobe) * 1e3
  let test_ua = $iref_test * 1e6
  echo "SLOT $slot previous_code $&code_before code $&code_after iref_ua $&test_ua cmp_before $&cmp_before cmp $&cmp_after wanted $want rep_after_precharge_mv $&precharged_mv rep_at_strobe_mv $&strobe_mv"
  wrdata strongarm_slot$slot v(rep) v(vmid) v(cmp) v(xdut.nb) v(xdut.vcr) v(xdut.x) v(xdut.xr)
  if cmp_after ne $want
    let count = $wrong + 1
    set wrong = "$&count"
  end
end
echo "wrong_decisions = $wrong"
.endc
.end
