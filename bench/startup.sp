tenor-lband start-up: the DAC's current, M1's gate and the core current after VDD ramps of 1 us and 1 ms
.include bench/board.inc
.option num_threads=1
.param tramp=1u

* a tenth of the smallest core LSB (4.0 mA over 131.5 units), and the same at G through M1's gm/ID of 16.5 /V at tt
.param core_band_pct={10/131.5}
.param g_band_mv=0.046
.csparam core_band_pct={core_band_pct}
.csparam g_band_mv={g_band_mv}

* supply, with the board's decoupling
vsupply vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 0.1
cboard vdd 0 10n

* mid-scale code and Rb bypassed, as the SAR's reset flops hold them while VDD rises
vb5 b5_source 0 pwl(0 0 {tramp} {vdd})
rb5 b5_source b5 1k
rbypass b5_source bypass 1k
vlow low_source 0 0
rb4 low_source b4 1k
rb3 low_source b3 1k
rb2 low_source b2 1k
rb1 low_source b1 1k
rb0 low_source b0 1k
rhalf low_source half 1k
rprecharge low_source precharge 1k

* board, pads and the core current through the choke
rsource port1 0 100
xlg port1 rfin board_lg
xpads rfin ls ld bond_pads
vcore_sense vdd choke_top dc 0
xchoke choke_top ld board_choke
xls ls 0 board_ls
rload rfout 0 50

* the DAC's current into ND, through an ammeter
xref vdd pb pc vcas 0 bias_ref
xdac vdd pb pc b5 b4 b3 b2 b1 b0 half nd_dac nb 0 trim_dac
vnd nd_dac nd 0

* NB's load and the loops around it, wired as in lna_amp
xcore g nb nd ls ld vcas x xr vcr rep 0 lna_core
xio rfin g nb ld rfout vcas vmid bypass 0 rf_io
xreg vdd pb pc x xr vcr 0 rep_reg
xsense vdd iref rep vmid precharge 0 trim_sense
iref iref 0 pwl(0 0 {tramp} 250u)
rref iref 0 10meg

.control
save vnd#branch vcore_sense#branch v(g) v(nb)
let settle_worst = -1
let g_settle_worst = -1
let core_settle_worst = -1
let g_band = g_band_mv * 1e-3
let failed = 0

foreach ramp 1u 1m
  alterparam tramp = $ramp
  reset
  if $ramp = 1u
    tran 2n 21u
    let t_end = 1u
  else
    tran 100n 1.02m
    let t_end = 1m
  end
  let inb = vnd#branch
  let icore = vcore_sense#branch
  let gdiff = v(g) - v(nb)
  let t_stop = time[length(time) - 1]
  let t_from = t_stop - 2u

  * final current, then the last time it leaves the 2% band
  let final = 0
  meas tran final avg inb from = $&t_from to = $&t_stop
  let low_edge = 0.98 * final
  let high_edge = 1.02 * final
  let t_low = -1
  let t_high = 0
  meas tran t_low when inb = $&low_edge cross = last
  meas tran t_high when inb = $&high_edge cross = last
  let final_ua = final * 1e6
  echo "DAC current at the end of the $ramp ramp: $&final_ua uA"

  * a dead reference leaves it near zero
  if final < 100u
    let failed = 1
  end
  if t_low < 0
    let failed = 1
  end
  let t_last = t_low
  if t_high > t_last
    let t_last = t_high
  end
  let settle = t_last - t_end
  if settle < 0
    let settle = 0
  end
  if settle > settle_worst
    let settle_worst = settle
  end

  * G - NB, its final value and peak, then the last time it leaves its band
  let g_final = 0
  let g_max = 0
  let g_min = 0
  meas tran g_final avg gdiff from = $&t_from to = $&t_stop
  meas tran g_max max gdiff
  meas tran g_min min gdiff
  let g_low_edge = g_final - g_band
  let g_high_edge = g_final + g_band
  let g_low = -1
  let g_high = -1
  meas tran g_low when gdiff = $&g_low_edge cross = last
  meas tran g_high when gdiff = $&g_high_edge cross = last
  let g_last = g_low
  if g_high > g_last
    let g_last = g_high
  end

  * G lags NB by tens of mV while the bias starts, so no crossing at all means a broken bench
  if g_last < 0
    let failed = 1
  end
  let g_settle = g_last - t_end
  if g_settle < 0
    let g_settle = 0
  end
  if g_settle > g_settle_worst
    let g_settle_worst = g_settle
  end
  let g_final_mv = g_final * 1e3
  let g_peak_mv = g_max * 1e3
  if -g_min > g_max
    let g_peak_mv = g_min * 1e3
  end
  let g_settle_ramp_us = g_settle * 1e6
  echo "G - NB after the $ramp ramp: settles $&g_settle_ramp_us us after its end, ends at $&g_final_mv mV, peaks at $&g_peak_mv mV"

  * core current, to a tenth of an LSB
  let core_final = 0
  meas tran core_final avg icore from = $&t_from to = $&t_stop
  let core_low_edge = core_final * (1 - core_band_pct / 100)
  let core_high_edge = core_final * (1 + core_band_pct / 100)
  let core_low = -1
  let core_high = -1
  meas tran core_low when icore = $&core_low_edge cross = last
  meas tran core_high when icore = $&core_high_edge cross = last
  let core_last = core_low
  if core_high > core_last
    let core_last = core_high
  end
  if core_final < 1m
    let failed = 1
  end
  if core_last < 0
    let failed = 1
  end
  let core_settle = core_last - t_end
  if core_settle < 0
    let core_settle = 0
  end
  if core_settle > core_settle_worst
    let core_settle_worst = core_settle
  end
  let core_final_ma = core_final * 1e3
  let core_settle_ramp_us = core_settle * 1e6
  echo "Core current after the $ramp ramp: $&core_final_ma mA, settles $&core_settle_ramp_us us after its end"
  destroy all
end

if failed = 0
  let settle_us = settle_worst * 1e6
  let g_settle_us = g_settle_worst * 1e6
  let core_settle_us = core_settle_worst * 1e6
  echo "settle_us = $&settle_us"
  echo "g_settle_us = $&g_settle_us"
  echo "core_settle_us = $&core_settle_us"
end
.endc
.end
