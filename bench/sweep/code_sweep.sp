tenor-lband trim codes 0 to 63 on operating points, core and replica currents and REP's verdict
.include spice/lna_amp.spice
.include bench/board.inc
.include bench/ac_fixture.inc
.option num_threads=1

* port terminations
rport port1 0 100
rload rfout 0 50

.include bench/trim.inc
.control
let supply = v(vdd)
set vhigh = "$&supply"
set kept = $code
set first_high = -1
set best_code = -1
set best_gap = 1

* every code, first as the search sees it, then with the half-LSB unit on
* Values that outlive an op are kept in variables, since each op starts a plot of its own.
foreach half 0 $vhigh
  alter vhalf dc = $half
  foreach b5 0 $vhigh
  foreach b4 0 $vhigh
  foreach b3 0 $vhigh
  foreach b2 0 $vhigh
  foreach b1 0 $vhigh
  foreach b0 0 $vhigh
    alter vb5 dc = $b5
    alter vb4 dc = $b4
    alter vb3 dc = $b3
    alter vb2 dc = $b2
    alter vb1 dc = $b1
    alter vb0 dc = $b0
    op
    let k = floor((32 * $b5 + 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0) / $vhigh + 0.5)
    let core = l.xchoke.l1#branch
    let core_ma = core * 1e3
    let replica_ua = @m.xdut.xcore.xmr.msky130_fd_pr__nfet_01v8[id] * 1e6
    let rep_v = v(rep)
    let verdict = 0
    if v(rep) > v(vmid)
      let verdict = 1
    end
    if $half = 0
      echo "CODE $&k core_ma $&core_ma replica_ua $&replica_ua rep_v $&rep_v verdict $&verdict"
      if k = 0
        set first_off = "$&core"
      end
      if k = 63
        set last_off = "$&core"
      end
      if k = $kept
        set kept_off = "$&core"
      end
      if k = $kept + 1
        set next_off = "$&core"
      end
      if verdict = 0
        if $first_high < 0
          set first_high = "$&k"
        end
      end
    else
      echo "HALF $&k core_ma $&core_ma replica_ua $&replica_ua"
      let gap = abs(core - 4e-3)
      if gap < $best_gap
        set best_gap = "$&gap"
        set best_code = "$&k"
      end
      if k = $kept
        set kept_on = "$&core"
      end
    end
  end
  end
  end
  end
  end
  end
end

* LSB as the mean step over the range and as the step above the kept code
let lsb_mean_pct = ($last_off - $first_off) / 63 / 4e-3 * 100
let lsb_kept_pct = ($next_off - $kept_off) / 4e-3 * 100
let kept_core_ma = $kept_on * 1e3
let final_error_pct = ($kept_on - 4e-3) / 4e-3 * 100
let final_error_lsb = final_error_pct / lsb_kept_pct
let sweep_code = $first_high - 1
echo "sweep_code = $&sweep_code"
echo "nearest_code = $best_code"
echo "lsb_mean_pct = $&lsb_mean_pct"
echo "lsb_kept_pct = $&lsb_kept_pct"
echo "kept_core_ma = $&kept_core_ma"
echo "final_error_pct = $&final_error_pct"
echo "final_error_lsb = $&final_error_lsb"
.endc
.end
