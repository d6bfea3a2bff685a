# tenor-lband datasheet

tenor-lband is a low-noise amplifier macro for 0.7 to 1.4 GHz on SKY130. It takes its signal from a 100 ohm antenna port through a board inductor and drives a 50 ohm load. The amplifier is an inductively degenerated cascode with a MIM capacitor CL from the cascode node to ground, which adds a second input resonance near the lower band edge, so one input network matches the whole octave. At start-up a six-step SAR trims the bias with a 6-bit current DAC until a 1:16 replica of the core carries the reference current that the user sinks from IREF, so the core draws 4.0 mA at every corner. After calibration the clock can stop, and the macro is a plain amplifier.

## Block diagram

```
             Lg (board)                                   choke (board) to VDD
 100 ohm ─────┤├── RFIN ─ Cin ─┬─ G ──┐                LD ─┬─ Cout ─ RFOUT ── 50 ohm
                               Rb     │  M1 x16 ─ X ─ M2 ───┘
                               │      │   │       │
                  NB ──────────┴ MB/MBC  LS ─ Ls (board) to ground
    bias_ref ─ PB,PC ─ trim_dac ─► follower ─► NB        CL to VSS
    VCAS ───────────────────────────────── M2, MBC, MRC gates
    IREF pin ─ trim_sense ─► REP ◄─ MRC ─ XR ─ MR (one M1 unit, gate NB)
                   VMID ─┐     │          rep_reg holds XR at X
                       strongarm ─ CMP ─► lna_cal (SAR) ─ CODE[5:0] ─► trim_dac
              CLK, RST_N ─────────────────┘          └─ DONE, BYPASS, PRECHARGE
```

| Block | Contents |
|---|---|
| lna_core | M1 as 16 units of 50/0.15 um (ten 5 um fingers each) in a 4 x 4 matrix within two-finger dummies, cascode M2 (74.4/0.15 um in eight fingers), CL (0.84 pF), bias device MB and replica MR in common centroid with M1, their cascodes, 33 unit source resistors of 120 ohm (MR's as 4 x 4) a 72 pF MIM that bypasses M1's sources to LS, and the shunt feedback from LD to G (Rf, 2.5 kohm res_high_po, and Cf, 5.3 pF MIM). Drawn by a Magic script, 149.1 x 269.0 um |
| rf_io | Cin (21.9 pF), Cout (0.95 pF), Rb (50 kohm) and the 10 um switch that bypasses it during calibration, decoupling of NB (2 pF), VCAS (1 pF) and VMID (3 pF) |
| bias_ref | self-biased VGS/R reference with start-up, mirror gates for the DAC, VCAS |
| trim_dac | cascoded PMOS DAC, 68.5 LSB fixed, a half-LSB unit and six binary units, driving NB through a native follower |
| trim_sense | IREF mirror into REP, REP's precharge, VMID |
| rep_reg | two-stage amplifier that holds the replica's drain at X |
| strongarm | preamp, StrongARM latch and SR latch |
| lna_cal | SAR logic on sky130_fd_sc_hd, 105 cells and 1230 um2 after the stock OpenROAD flow, 62.1 x 62.1 um; its routed layout passes DRC and LVS, and the whole-circuit runs simulate its extraction |

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input, after the board's Lg, DC-blocked on chip |
| LS | analog | M1's common source, to the board's Ls and ground |
| LD | analog | cascode drain, to the board's choke and VDD |
| RFOUT | output | RF output into 50 ohm, DC-blocked on chip |
| IREF | input | 250 uA reference current, sunk by the user |
| CLK | input | 10 MHz calibration clock |
| RST_N | input | active-low reset, calibration starts when it rises |
| DONE | output | high once the code is final |
| CODE5..CODE0 | output | trim code, for test |
| VDD, VSS | supply | one supply for every block |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.71 | 1.80 | 1.89 | V |
| Temperature | -20 | 27 | 85 | C |
| IREF, sunk from the pin | | 250 | | uA |
| CLK frequency during calibration | | 10 | | MHz |
| Core current after calibration | | 4.0 | | mA |
| Supply power after calibration, tt | | 8.78 | | mW |
| RF input power | | | below the input P1dB | |

The trimmed current is a ratio of IREF, so its accuracy is IREF's accuracy plus the trim error below. The IREF pin sits at 0.4 to 0.8 V over the corners.

The RF input must stay below the input P1dB. Stronger inputs drive M2's drain-source voltage past the 1.8 V devices' rating, and no survival level is rated.

## Calibration

RST_N is synchronised to CLK by two flip-flops, so it can be released at any moment, on a CLK edge too, but no earlier than the end of the VDD ramp, with IREF flowing. The logic then waits 15 cycles for the bias and gives each code bit from the MSB down a slot of 4 cycles. In the first cycle of a slot the trial bit is applied and PRECHARGE sets REP to the comparator's threshold, the next two cycles let REP integrate the difference between the replica's current and IREF's mirror, and in the last cycle the comparator is strobed. The edge after the strobe keeps the bit when the replica is weaker. During the search Rb is bypassed, so M1's gate follows NB at once. After the sixth slot DONE rises, the DAC's half-LSB unit comes on, so the final current rounds to the nearer code, and one cycle later the Rb bypass opens.

```
CLK      _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_
RST_N    ___|‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
            |<- 2 ->|<-- 15 cycles -->|<- slot, 4 cycles ->| x 6
PRECHARGE ______________________ ... |‾‾‾|___________|‾‾‾| ... _________
CMP_CLK   ______________________ ... ___________|‾‾‾|____ ... _________
CODE      32                       trial bit on, kept or cleared at each slot's end
DONE      ______________________ ... _____________________ ... ___|‾‾‾‾‾
BYPASS    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾|____
```

DONE rises 41 CLK cycles after a release between two edges (40 from a release on an edge, as in the whole-circuit runs). The wait is more than twice the slowest settling of M1's gate to the bias node after a 1 us VDD ramp, 0.73 us at ss, 1.71 V, -20 C with low resistors (the start-up bench, which holds the board's choke), so when the wait ends the gate is within 0.11 uV of the bias node and the core current is steady to 0.003 % (the whole-circuit runs of the sign-off run below). The bias reference itself is within 2 % of its final current 0.23 us after the ramp at the slowest corner or crossing.

![Calibration at tt](lna_calibration.png)

## Performance

The table gives every row of the specification with its limit, from one whole sign-off run (`bash .ci/run` in a fresh clone of commit 27d17da on 2026-12-25, 89 min 49 s). lna_core is extracted from its layout (capacitance only) in the RF, whole-circuit and model benches, lna_cal from its routed layout in the whole-circuit runs, and the other blocks are schematics. The trim rows run the whole circuit on transistors, logic included, with 8 fixed-seed mismatch samples a corner (worst shown). Every row is met except trim_current, which up to 2 % of dies miss.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|
| nf_corners | at most 4 dB | 2.10 | 2.63 | 1.73 | 1.60 | extracted core | met |
| nf_typical | at most 3.5 dB | 2.10 |  |  |  | extracted core | met |
| s11 | at most -7 dB | -10.13 | -9.06 | -10.59 | -8.76 | extracted core | met |
| s21 | at least 10 dB | 12.97 | 12.15 | 13.78 | 12.54 | extracted core | met |
| rollett_k | at least 1 | 1.205 | 1.215 | 1.170 | 1.176 | extracted core | met |
| delta | at most 1 | 0.909 | 0.931 | 0.923 | 0.896 | extracted core | met |
| trim_current | at most 5 % | 2.06 (worst of 8) | 1.86 (worst of 8) | 2.14 (worst of 8) | 2.61 (worst of 8) | extracted core and logic, transistors | missed on up to 2 % of dies |
| cal_cycles | at most 100 cycles | 40 | 40 | 40 | 40 | same runs | met |
| power | at most 18 mW | 8.78 |  |  |  | same runs | met |
| nf_typical_stretch (stretch) | at most 3 dB | 2.10 |  |  |  | extracted core | met |
| iip3 (stretch) | at least -12 dBm | -4.39 | -5.28 | -6.45 | -5.53 | model | met |
| function_typical | at least 10 dB | 16.65 |  |  |  | extracted core and logic, transistors | met |
| function | at least 10 dB | 16.65 | 16.45 | 17.87 | 16.74 | extracted core and logic, transistors | met |
| startup | at most 2 us | 0.093 | 0.014 | 0.217 | 0.058 | extracted core, schematic bias | met |
| stability | at least 45 deg | 66.9 | 66.0 | 69.7 | 60.9 | extracted core, schematic bias | met |
| model_nf | at most 0.3 dB | 1.0e-06 | 9.3e-07 | 1.1e-06 | 1.1e-06 | model against extracted core | met |
| logic_bench | 0 | 0 |  |  |  | Icarus | met |
| logic_reset | 0 | 0 |  |  |  | Icarus | met |
| flow_violations | 0 | 0 |  |  |  | routed lna_cal | met |
| flow_setup | at least 0 ns | 19.912 |  |  |  | routed lna_cal | met |
| flow_hold | at least 0 ns | 0.094 |  |  |  | routed lna_cal | met |

![S11 and S21 at the four corners](lna_sparam.png)

![Noise figure over the band](lna_noise.png)

The noise figure is the extracted core's from a 100 ohm source at 290 K. The two-tone run of the behavioural model at tt gives 16.69 dB of gain, an input P1dB of -18.8 dBm with both tones on and an IIP3 of -4.6 dBm (`make records` on that run's fitted parameters). Its cubic term is referred to M1's channel, and a two-tone run on the transistors with the schematic core at 1.05 and 1.06 GHz gives an IIP3 0.2 dB above the model's at tt, 0.7 dB above at ff_cold and 0.1 dB below at ss_hot and ss_cold (design notes). With the extracted core the IIP3 is lower still, by 0.7 dB at tt.

![Two-tone compression of the model at tt](lna_compression.png)

The trim error comes from the replica's mismatch. The histogram shows the replica ratio of `make mismatch` (200 samples a corner on the schematic core, sigma 1.65 to 1.95 %). The static trims of `make trim_mismatch` on the extracted core spread wider, with a sigma of the trimmed current of 2.0 to 2.6 % and 2 to 10 of 200 dies a corner outside 5 %, as the design notes give.

![Replica ratio error, four corners](lna_trim_error.png)

![lna_core layout](lna_core_layout.png)

The plots are made by scripts/datasheet_plots.py from the outputs of that sign-off run, `make records` and `make mismatch`; the layout picture is made by layout/lna_core_png.py.

## Board parts

Lg, Ls and the load choke sit on the board. The figures above were simulated with each as an ideal inductor in series with R = 2 pi f L / Q at 1 GHz, and with 150 fF of bond pad from each of RFIN, LS and LD to ground.

Every figure holds with VSS tied directly to the board's ground. Inductance in that connection, as from bond wires, takes K below 1, so the macro's VSS must reach the board's ground through a connection of negligible inductance.

| Part | Value | Q at 1 GHz | Purpose |
|---|---|---|---|
| Lg | 10.7 nH | 30 | resonates the input with Cin and M1's Cgs |
| Ls | 0.99 nH | 15 | sets part of the real part of the input impedance, gm·Ls/Cgs |
| Load choke | 30.8 nH | 10 | DC path to VDD; its tank, seen at the gate through Rf, is the input's second resonator, and with Cout it matches the output |

Every RF row holds with the choke and Lg 10 % off their values and Ls 20 % off, one at a time, at tt and ss_hot (`make tolerance` on the extracted core). The tightest cases are S11 with Ls 20 % low (-7.93 dB at ss_hot) and S21 with Ls 20 % high (11.81 dB at ss_hot). The series resistance of Ls carries the core's 4 mA at DC, but MB and MR sense their sources at the LS pin beside M1's, so its drop does not move the trim.

## Known limits

- Every row of the specification except trim_current is met at the four corners, some with little margin: S11 reaches -8.76 dB at ff_cold and S21 falls to 12.15 dB at ss_hot. K is 1.17 to 1.22.
- The RF rows are also held at five crossings of the ranges (signoff/lna_crossings.toml). There the figures nearest their limits are at ff, 1.71 V, 85 C, where fast hot devices lower the gain: S21 falls to 10.86 dB at 0.7 GHz with low resistors and capacitors, and to 10.70 dB with high ones and the code held from a trim at -20 C and 1.89 V, and S11 reaches -8.17 dB. At ss, 1.71 V, -20 C with low resistors K falls to 1.127 near 2.3 GHz.
- The trim is limited by the replica's mismatch. In static trims on the extracted core, up to 2 % of dies end outside 5 % of 4.0 mA (0 to 4 of 200 a corner, sigma 1.7 to 2.2 %), so the trim current row is missed on those dies. A die outside 5 % in the static trim also ends outside it in a whole-circuit run with the logic acting, and the sign-off's 8 fixed samples all end within it. The mean error is zero within its uncertainty.
- The trim code spreads by 3.4 to 5.5 codes with mismatch, through the bias chain (bias_ref, the DAC, MB and MR) against IREF, and the 6-bit range does not hold 3 sigma at the process extremes: in 200 dies a corner 1 stops at code 63 at ss_cold, and at ff, 1.89 V, 85 C code - 3 sigma falls to -1.7 (scaled from the corners).
- After a large code step or a railed slot the comparator can decide a tenth of an LSB wrongly, because REP is still far from VMID after its precharge (24 of 80 such slots over the four corners and four crossings). This costs at most about one LSB (0.8 to 1.3 %), and in the sign-off run it cost one code in 3 of the 32 samples.
- The trim is made once, at start-up, and the code is held while temperature and supply move. With the code of a trim at either end of the temperature and supply ranges, S21 stays at 10.70 dB or more at every crossing and 11.96 dB or more at the four corners. The core current's own drift after the trim is not given as a figure.
- RST_N must be released at the end of the VDD ramp or later, with IREF flowing; the bias wait counts from the release. While VDD ramps and RST_N is held low, DONE can follow VDD up until the reset takes hold near 1 V, so DONE is valid once VDD is up.
- The behavioural model's IIP3 is within 0.13 dB above and 0.66 dB below a two-tone run on the transistors with the schematic core (the design notes), and with the extracted core the transistors' IIP3 is lower still, and its noise is white and fitted at 1.05 GHz with a real correlation, so it holds for resistive sources near mid-band. Its S11 is right only at 1.05 GHz.
- Extraction is capacitance only. M1's gate resistance is an explicit resistor computed from the finger geometry.
