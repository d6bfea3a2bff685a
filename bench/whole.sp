tenor-lband whole circuit: power-up, calibration, core current and a 1.05 GHz tone
.include spice/lna_amp.spice
.include spice/lna_top.spice
.include build/cal/lna_cal.spice
.include bench/board.inc
.option num_threads=1
* Gear with a charge tolerance far below a latch node's charge. lna_cal runs as extracted from its
* routed layout, where the kit cells' diffusion and the wires load every node. On the kit's SPICE
* view, which has neither, a flip-flop's latch could flip on one step with no edge at its clock
* unless reltol was cut to 1e-4, which doubled the run.
.option method=gear chgtol=1e-16 klu

.param t_release=0.8u t_tone=5.25u

* supply ramp and board decoupling
vsupply vdd_source 0 pwl(0 0 0.5u {vdd})
rsupply vdd_source vdd 0.1
cboard vdd 0 10n

* reference current, sunk by the bench
iref iref 0 pwl(0 0 0.5u 250u)
rref iref 0 10meg
cref iref 0 5p

* clock through 50 ohm, stopped after the edge that opens the bypass
* RST_N rises with the CLK edge at t_release, the case that the synchroniser is for.
vclk clk_source 0 pulse(0 {vdd} 0.7u 2n 2n 48n 100n 43)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd})
rreset reset_source rst_n 50

* tone from the 100 ohm antenna port, after the core current is read
vtone tone_source 0 dc 0 sin(0 10m 1.05G {t_tone})
rsource tone_source port1 100
rload rfout 0 50

* time marks every 25 ps during the tone, on a resistor of their own
* Gear damps the 1.05 GHz tone in the output network: steps of up to 27 ps read the gain 0.13 dB low,
* up to 13 ps 0.04 dB low. A repeated triangle puts its breakpoints 25 ps apart with none in between.
vmark mark 0 pwl(0 0 25p 1 50p 0) r=0 td={t_tone-2n}
rmark mark 0 1k

* board, pads and chip
xlg port1 rfin board_lg
xpads rfin ls ld bond_pads
vcore_sense vdd choke_top dc 0
xchoke choke_top ld board_choke
xls ls 0 board_ls
xdut rfin rfout ls ld iref clk rst_n done code5 code4 code3 code2 code1 code0 vdd 0 lna_top

.control
save v(xdut.cmp_clk) v(xdut.xamp.g) v(xdut.xamp.nb) v(done) v(rfout) v(tone_source) i(vcore_sense) i(vsupply) v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 5.27u 0 10n
let t_release = 0.8u
let t_read = 5.2u
let t_average = 5.1u
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2

* calibration time, from the first rise of DONE after the release: while VDD ramps, before the
* held reset takes hold near 1 V, DONE can follow VDD up (to 1.02 V at 0.28 us in one run)
let t_done = -1
meas tran t_done when v(done) = $&vhalf rise = 1 td = $&t_release
if t_done > 0
  let cycles = (t_done - t_release) / 100n
  echo "cal_cycles = $&cycles"
else
  echo "DONE never rose"
end

* M1's gate and the core current at the end of the bias wait, three cycles before the first strobe
* and before the first precharge, each against the cycle before; then the core current's move
* during the first slot, where REP's swing after its precharge reaches NB through MR
let t_first = -1
meas tran t_first when v(xdut.cmp_clk) = $&vhalf rise = 1 td = $&t_release
if t_first > 0
  let gate_offset = v(xdut.xamp.g) - v(xdut.xamp.nb)
  let t_wait_end = t_first - 305n
  let t_before = t_wait_end - 100n
  let t_earlier = t_wait_end - 200n
  let t_slot = t_first - 100n
  let gate_end = 0
  let gate_before = 0
  let core_end = 0
  let core_before = 0
  let core_slot = 0
  meas tran gate_end find gate_offset at = $&t_wait_end
  meas tran gate_before find gate_offset at = $&t_before
  meas tran core_end avg i(vcore_sense) from = $&t_before to = $&t_wait_end
  meas tran core_before avg i(vcore_sense) from = $&t_earlier to = $&t_before
  meas tran core_slot avg i(vcore_sense) from = $&t_slot to = $&t_first
  let gate_wait_mv = gate_end * 1e3
  let gate_drift_uv = abs(gate_end - gate_before) * 1e6
  let core_drift_pct = abs(core_end - core_before) / core_end * 100
  let core_slot_pct = (core_slot - core_end) / core_end * 100
  echo "gate_wait_mv = $&gate_wait_mv"
  echo "gate_drift_uv = $&gate_drift_uv"
  echo "core_drift_pct = $&core_drift_pct"
  echo "core_slot_pct = $&core_slot_pct"
else
  echo "no comparator strobe after the release"
end

* code, and core current at DONE and once settled
let code_read = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  let level = -1
  meas tran level find v(code$bit) at = $&t_average
  if level > vhalf
    let code_read = code_read + weight
  end
  let weight = weight / 2
end
echo "trim_code = $&code_read"
if t_done > 0
  let core_done = 0
  let t_after = t_done + 100n
  meas tran core_done avg i(vcore_sense) from = $&t_done to = $&t_after
  let core_done_ma = core_done * 1e3
  echo "core_at_done_ma = $&core_done_ma"
end
let core = 0
meas tran core avg i(vcore_sense) from = $&t_average to = $&t_read
let core_ma = core * 1e3
let error_pct = abs(core_ma - 4.0) / 4.0 * 100
if core > 0
  echo "core_ma = $&core_ma"
  echo "core_error_pct = $&error_pct"
end

* idle power after calibration
let supply_current = 0
meas tran supply_current avg i(vsupply) from = $&t_average to = $&t_read
let power = -supply_current * vhalf * 2 * 1e3
if power > 0
  echo "power_mw = $&power"
end

wrdata tone.txt v(tone_source) v(rfout)
wrdata calibration.txt v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vcore_sense)
.endc
.end
