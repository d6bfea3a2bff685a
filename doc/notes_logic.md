# Calibration logic and comparator

## SAR search

lna_cal trims the bias once after reset. It holds the DAC at mid-scale (code 32) while the bias settles, then tries each bit from the MSB down. A trial bit is kept when the comparator reports REP above VMID (the replica is weaker than the reference), and cleared otherwise. Because the search keeps the largest code whose replica is still weak, it truncates. The half-LSB unit that DONE switches on turns that into rounding.

RST_N is asserted asynchronously and released through a two-stage synchroniser. Every output comes straight from a flip-flop, so the DAC and the comparator never see a glitch.

| Port | Direction | Meaning |
|---|---|---|
| CLK | input | 10 MHz calibration clock |
| RST_N | input | active-low reset, asynchronous assertion |
| CMP | input | comparator output, 1 keeps the trial bit |
| CMP_CLK | output | comparator strobe, high for one cycle per bit |
| DONE | output | high once the code is final, until the next reset |
| CODE5..CODE0 | output | DAC code, 32 during reset |

The timing below counts rising CLK edges after RST_N rises, for a release that falls between two edges. A release on an edge can be seen one edge later.

| Edge | Event |
|---|---|
| 1, 2 | synchroniser, code 32, DONE and CMP_CLK low |
| 3 to 40 | bias wait with the MSB trial (code 32) |
| 40 | CMP_CLK rises for bit 5 |
| 41 | CMP_CLK falls, bit 5 is kept or cleared |
| 42 | bit 4 trial is set, REP settles for six cycles |
| 48 to 49 | CMP_CLK high for bit 4, decided at 49 |
| 40 + 8k, 41 + 8k | strobe and decision of bit 5 - k (k = 0 to 5) |
| 81 | bit 0 decided |
| 82 | DONE rises, CMP_CLK stays low |

Calibration therefore takes 82 cycles of the 100 that the specification allows, 80 of them in the search. For example, with the comparator tripping at 45.3 codes, the code goes 32, 48, 32, 40, 44, 46, 44, 45, and 45 is held.

## From RTL to transistors

The netlist that ngspice simulates is made in two steps from the repository root:

```
TMPDIR=/tmp yosys -c flow/synth.tcl
python3 scripts/netlist_to_spice.py build/rtl/lna_cal.v build/rtl/lna_cal.spice
```

Yosys maps the RTL onto sky130_fd_sc_hd at tt_025C_1v80 and writes a flat gate netlist with no assign statements. Zero-drive cells, clock gates and the low-power cells are excluded. The script then writes one X line per cell, with the pins in the order of the kit's own .subckt and VPWR, VPB on VDD and VGND, VNB on VSS. It stops with an error on an unknown cell, an assign, a constant on a pin, an unconnected input or any line that it can't parse. An output that Yosys leaves unconnected (the LO pin of the tie cell) gets its own net. build/rtl/lna_cal.spice contains no cell netlists, so a deck must include the kit's sky130_fd_sc_hd.spice itself.

The synthesised netlist has 79 cells and 765.7 um2 of cell area (Yosys 0.69 stat).

| Cells | Count |
|---|---|
| dfrtp_1 (counter, code, strobe, DONE, synchroniser) | 16 |
| dfstp_1 (CODE5, set during reset) | 1 |
| conb_1 (the synchroniser's constant 1) | 1 |
| combinational, drive 1 | 61 |

## Logic results

| Run | Result |
|---|---|
| tests/logic/run_logic.sh, Icarus 13, every target from 0 to 65 codes in half-code steps, then -2.5 and 200 | failures = 0 |
| same run, outputs after reset at power-up, during the synchroniser and mid-search | reset_unknowns = 0 |
| same run, release on a rising CLK edge | DONE after 82 edges, code 45 |
| ngspice 45, transistor netlist at tt, stand-in comparator latched by a kit flip-flop on CMP_CLK, target 45.5, release at 1.02 us between edges | code 45, DONE at 9.151 us (82 edges) |
| same deck, target 63.7, RST_N rising across a CLK rising edge (1.049 us) | code 63, DONE at 9.152 us (82 edges) |
| ngspice 45, lna_cal and strongarm on transistors at tt, REP from a stand-in of 240 mV per LSB behind 100 kohm and 300 fF, VMID behind 10 kohm and 2 pF, target 45.3 | code 45, DONE at 9.151 us, six strobes |

The testbench's model comparator latches its decision 20 ns after CMP_CLK rises and holds it, like the real one, so a decision taken on the wrong edge fails. Three deliberate slips in a scratch copy of the RTL (decision one cycle early, code 0 during reset, DONE one cycle early) gave 2689, 1612 and 133 failures. Note that Icarus 13 evaluates $isunknown wrongly on a concatenation, so the testbench checks unknowns with a reduction XOR instead.

The ngspice runs above are scratch decks, not part of the repository. They drive CLK and RST_N through 50 ohm with 1.5 ns edges, load every output with 5 fF and use a 0.5 ns maximum step.

Note that the standard cells need a small time step. With a 1 ns maximum step and the default trtol, the first deck raised DONE at 5.95 us, 32 cycles early, with code 58 instead of 45, and method=gear did the same. The RTL and the finer runs agree, so this points at flip-flops that the integrator resolves wrongly. A 0.5 ns maximum step, or .option trtol=1 at 1 ns, gave the right result. A bench that runs lna_cal on transistors must use one of these.

## Comparator

strongarm compares REP (INP) with VMID (INN) once per strobe. It evaluates while CLK is high and precharges while CLK is low, and a NOR SR latch holds OUT through the precharge. OUT is high when INP is above INN.

A resistor-loaded NMOS preamp sits in front of the latch. REP is a 50 to 100 kohm node, and without the preamp the latch's channel charge pulled it down by 11 mV at every strobe (an input pair of 2/0.5 um against 300 fF at tt). This is more than the 5 mV that must be resolved, and VMID with its 2 pF barely moves, so the kick acted as an offset. The preamp's own channel charge is static, and its gain of 6 to 9 divides the latch's offset. Its MIM loads of about 50 fF soak up the latch's kickback.

Inverters sit between the latch nodes and the SR latch, so that the SR latch's state does not change the load on the latch nodes.

The 50 fF capacitors on the latch nodes (Cslow_p, Cslow_n) slow the regeneration to decisions of about 1 ns. Without them, a 0.1 ns time step gave the opposite decision for 5 mV inputs at ff_cold and ss_cold, while a 5 ps step gave the right one. The trapezoidal rule turns an unstable mode with a time constant below half the step into a sign flip. The same inputs are now decided correctly with a 5 ns maximum step, so the comparator sets no limit of its own on the step.

| Device | W/L (um) | Purpose |
|---|---|---|
| Mamp_p, Mamp_n | 4 / 1 | preamp pair |
| Rload_p, Rload_n | res_high_po_0p35, L = 144 | preamp loads, about 150 kohm |
| Rtail | res_high_po_0p35, L = 38 | preamp tail, about 40 kohm |
| Cload_p, Cload_n | cap_mim_m3_1, 5 x 5 | preamp outputs |
| Min_p, Min_n | 2 / 0.5 | latch input pair |
| Mcross_np, Mcross_nn, Mcross_pp, Mcross_pn | 2 / 0.3 | cross-coupled pairs |
| Cslow_p, Cslow_n | cap_mim_m3_1, 5 x 5 | latch nodes |
| Mtail | 2 / 0.15 | clocked tail |
| Mpre_lp, Mpre_ln, Mpre_dp, Mpre_dn | 0.5 / 0.15 (pfet) | precharge |
| Minv_* | 0.84 / 0.42 (pfet / nfet), L = 0.15 | buffers to the SR latch |
| Mnor_* | 1 / 0.42 (pfet / nfet), L = 0.15 | NOR SR latch |

In the resolution runs, INP comes from 100 kohm with 300 fF and INN from 10 kohm with 2 pF, both at VDD/2. The input alternates between +5 mV and -5 mV on successive strobes, CLK comes through 50 ohm with 1.5 ns edges, and OUT drives the D input of a dfxtp_1. Every run used a 1 ns maximum step unless noted.

| Corner | 5 mV decisions | CLK to OUT (ns) | Kick on INP (mV) | Supply current, idle / at 5 MHz (uA) |
|---|---|---|---|---|
| tt (1.80 V, 27 C) | 5 of 5 right | 1.06 to 1.09 | below 0.5 | 5.6 / 6.9 |
| ss_cold (1.71 V, -20 C) | 5 of 5 right | 1.31 to 1.36 | 0.3 | 4.3 / 5.3 |
| ff_cold (1.89 V, -20 C) | 5 of 5 right | 0.56 to 0.66 | 0.3 | 6.2 / 7.6 |
| ss_hot (1.71 V, 85 C) | 5 of 5 right | 1.50 to 1.54 | below 0.5 | 5.1 / 6.3 |

Further runs at the same setup: ss_cold with a 5 ps step and ff_cold with a 0.1 ns step give the same decisions. A 2 mV input is resolved at ss_cold and 1 mV at tt and ff_cold. At ss_cold, 1 mV is not resolved (the decision follows the previous one), which is about 0.005 LSB at REP. Input common modes of 0.95 V at ss_cold and 0.85 V at ff_cold also give 5 of 5 right.

The offset was measured at tt with the kit's mismatch models (tt_mm) over 30 seeds. Both inputs came through 50 ohm, and INP was ramped by 0.5 mV per strobe. The trip point had a mean of 0.3 mV, a sigma of 3.7 mV and a largest magnitude of 8 mV. At about 240 mV per LSB on REP (100 kohm), that is below 0.04 LSB.
