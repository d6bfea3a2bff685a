tenor-lband lna_cal alone on transistors: count, strobes and code against a stand-in comparator
.include build/cal/lna_cal.spice
.include build/rtl/lna_cal_timing.spice
.option num_threads=1
* Gear with a charge tolerance far below a cell's internal charge. With the default 1e-14 C, a step
* taken across the start of a CLK edge could leave a flip-flop flipped with no edge at its clock pin,
* and the truncation check did not see it. The trapezoidal rule failed here even with this tolerance.
.option method=gear chgtol=1e-16 klu

.param period=100n t_clock=100n t_edge_one={t_clock+2*period} t_release={t_edge_one-25n} trim_target=45
.param last_edge={2+cal_wait_cycles+6*cal_slot_cycles}
.param t_stop={t_edge_one+(last_edge+2)*period}

* supply
vsupply vdd 0 {vdd}

* clock and reset through 50 ohm, released in the low half of a cycle
vclk clk_source 0 pulse(0 {vdd} {t_clock} 2n 2n 48n {period})
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd})
rreset reset_source rst_n 50

* stand-in comparator
* A kit flip-flop latches the pattern on each strobe and holds it to the deciding edge, as the
* strongarm's SR latch does. The pattern carries the bits of trim_target, one slot each, and moves
* 30 ns after the edge that starts a slot.
.param t_bit4={t_edge_one+(1+cal_wait_cycles+1*cal_slot_cycles)*period+30n}
.param t_bit3={t_bit4+cal_slot_cycles*period} t_bit2={t_bit3+cal_slot_cycles*period}
.param t_bit1={t_bit2+cal_slot_cycles*period} t_bit0={t_bit1+cal_slot_cycles*period}
.param bit5={floor(trim_target/32)} bit4={floor(trim_target/16)-2*floor(trim_target/32)}
.param bit3={floor(trim_target/8)-2*floor(trim_target/16)} bit2={floor(trim_target/4)-2*floor(trim_target/8)}
.param bit1={floor(trim_target/2)-2*floor(trim_target/4)} bit0={trim_target-2*floor(trim_target/2)}
vpattern pattern 0 pwl(0 {bit5*vdd} {t_bit4} {bit5*vdd} {t_bit4+2n} {bit4*vdd} {t_bit3} {bit4*vdd}
+ {t_bit3+2n} {bit3*vdd} {t_bit2} {bit3*vdd} {t_bit2+2n} {bit2*vdd} {t_bit1} {bit2*vdd}
+ {t_bit1+2n} {bit1*vdd} {t_bit0} {bit1*vdd} {t_bit0+2n} {bit0*vdd})
xlatch cmp_clk pattern rst_n 0 0 vdd vdd cmp sky130_fd_sc_hd__dfrtp_1

* bench figures for the control section
vperiod period_value 0 {period}
vedge edge_value 0 {t_edge_one}
vrelease release_value 0 {t_release}
vtarget target_value 0 {trim_target}
vwait wait_value 0 {cal_wait_cycles}
vslot slot_value 0 {cal_slot_cycles}

xdut clk rst_n cmp cmp_clk done bypass precharge code5 code4 code3 code2 code1 code0 vdd 0 lna_cal

* output loads
cload_cmp_clk cmp_clk 0 5f
cload_done done 0 5f
cload_bypass bypass 0 5f
cload_precharge precharge 0 5f
cload_code5 code5 0 5f
cload_code4 code4 0 5f
cload_code3 code3 0 5f
cload_code2 code2 0 5f
cload_code1 code1 0 5f
cload_code0 code0 0 5f

.tran 1n {t_stop} 0 5n

.control
save v(vdd) v(done) v(bypass) v(precharge) v(cmp_clk) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(period_value) v(edge_value) v(release_value) v(target_value) v(wait_value) v(slot_value)
run

* The checks below read the outputs on a 1 ns grid. linearize makes that grid the current plot, so
* everything is computed after it.
linearize v(vdd) v(done) v(bypass) v(precharge) v(cmp_clk) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(period_value) v(edge_value) v(release_value) v(target_value) v(wait_value) v(slot_value)
let step = time[1] - time[0]
let vhalf = v(vdd)[0] / 2
let period = v(period_value)[0]
let t_edge_one = v(edge_value)[0] + 1n
let t_release = v(release_value)[0]
let target = v(target_value)[0]
let wait_cycles = v(wait_value)[0]
let slot_cycles = v(slot_value)[0]
let first_search_edge = 2 + wait_cycles
let last_edge = first_search_edge + 6 * slot_cycles

* DONE, counted in rising edges from the release
let t_done = -1
meas tran t_done when v(done) = $&vhalf rise = 1
if t_done > 0
  let cal_cycles = floor((t_done - t_edge_one) / period + 0.5) + 1
  echo "cal_cycles = $&cal_cycles"
end

* codes of the search
* code_after[j] is the code once j bits are decided, with the next trial bit set.
let code_after = vector(7)
let j = 0
while j < 6
  let code_after[j] = floor(target / 2^(6 - j)) * 2^(6 - j) + 2^(5 - j)
  let j = j + 1
end
let code_after[6] = target

* schedule check
* Each output is sampled four times a cycle, away from the rising edge, and compared with what the
* RTL does after that edge. A state changed on a falling edge shows as a wrong sample before the
* next rising edge. Cycle 0 is the reset state just before the release.
let miscounts = 0
let checked = 0
let n = 0
while n le last_edge + 2
  let slot = floor((n - first_search_edge) / slot_cycles)
  let phase = n - first_search_edge - slot * slot_cycles
  let searching = (n ge first_search_edge) * (n lt last_edge)
  let want_precharge = searching * (phase eq 0)
  let want_cmp_clk = searching * (phase eq slot_cycles - 1)
  let want_done = n ge last_edge
  let want_bypass = n le last_edge
  let decided = (n ge first_search_edge) * slot + (n ge last_edge) * (6 - slot)
  let want_code = code_after[decided]
  let sample = 0
  while sample < 4
    let t_sample = t_edge_one + (n - 1) * period + 20n + sample * 25n
    if n eq 0
      let t_sample = t_release - 5n - sample * 10n
    end
    let index = floor(t_sample / step + 0.5)
    let seen_code = 32 * (v(code5)[index] gt vhalf) + 16 * (v(code4)[index] gt vhalf) + 8 * (v(code3)[index] gt vhalf)
    let seen_code = seen_code + 4 * (v(code2)[index] gt vhalf) + 2 * (v(code1)[index] gt vhalf) + (v(code0)[index] gt vhalf)
    let wrong = ((v(precharge)[index] gt vhalf) ne want_precharge) + ((v(cmp_clk)[index] gt vhalf) ne want_cmp_clk)
    let wrong = wrong + ((v(done)[index] gt vhalf) ne want_done) + ((v(bypass)[index] gt vhalf) ne want_bypass)
    let wrong = wrong + (seen_code ne want_code)
    let miscounts = miscounts + wrong
    let checked = checked + 1
    let sample = sample + 1
  end
  let n = n + 1
end

* final code and strobes
let end_index = length(time) - 1
let trim_code = 32 * (v(code5)[end_index] gt vhalf) + 16 * (v(code4)[end_index] gt vhalf) + 8 * (v(code3)[end_index] gt vhalf)
let trim_code = trim_code + 4 * (v(code2)[end_index] gt vhalf) + 2 * (v(code1)[end_index] gt vhalf) + (v(code0)[end_index] gt vhalf)
echo "trim_code = $&trim_code"
let strobe_high = v(cmp_clk) gt vhalf
let before_end = end_index - 1
let strobe_steps = strobe_high[1,$&end_index] - strobe_high[0,$&before_end]
let strobes = mean(strobe_steps gt 0) * length(strobe_steps)
echo "strobes = $&strobes"

* A check that stopped early prints no count.
if checked eq 4 * (last_edge + 3)
  echo "miscounts = $&miscounts"
end
.endc
.end
