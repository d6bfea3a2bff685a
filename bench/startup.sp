tenor-lband bias start-up: the DAC's current after VDD ramps of 1 us and 1 ms
.option num_threads=1
.param tramp=1u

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

* the DAC's current into ND, through an ammeter
xref vdd pb pc vcas 0 bias_ref
xdac vdd pb pc b5 b4 b3 b2 b1 b0 half nd_dac nb 0 trim_dac
vnd nd_dac nd 0

* NB's load and the loops around it, wired as in lna_amp
xcore g nb nd 0 vdd vcas x xr vcr rep 0 lna_core
xio 0 g nb vdd rfout vcas vmid bypass 0 rf_io
xreg vdd pb pc x xr vcr 0 rep_reg
xsense vdd iref rep vmid precharge 0 trim_sense
iref iref 0 pwl(0 0 {tramp} 250u)
rref iref 0 10meg
rload rfout 0 50

.control
save vnd#branch
let settle_worst = -1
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
  destroy all
end

if failed = 0
  let settle_us = settle_worst * 1e6
  echo "settle_us = $&settle_us"
end
.endc
.end
