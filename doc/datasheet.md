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
| lna_core | M1 as 16 units of 50/0.15 um (ten 5 um fingers each) in a 4 x 4 matrix within two-finger dummies, cascode M2 (42.4/0.15 um), CL (0.84 pF), bias device MB and replica MR in common centroid with M1, their cascodes, 33 unit source resistors of 120 ohm (MR's as 4 x 4) a 72 pF MIM that bypasses M1's sources to LS, and the shunt feedback from LD to G (Rf, 2.5 kohm res_high_po, and Cf, 5.3 pF MIM). Drawn by a Magic script, 149.1 x 269.0 um |
| rf_io | Cin (21.9 pF), Cout (0.95 pF), Rb (50 kohm) and the 10 um switch that bypasses it during calibration, decoupling |
| bias_ref | self-biased VGS/R reference with start-up, mirror gates for the DAC, VCAS |
| trim_dac | cascoded PMOS DAC, 68.5 LSB fixed, a half-LSB unit and six binary units, driving NB through a native follower |
| trim_sense | IREF mirror into REP, REP's precharge, VMID |
| rep_reg | two-stage amplifier that holds the replica's drain at X |
| strongarm | preamp, StrongARM latch and SR latch |
| lna_cal | SAR logic on sky130_fd_sc_hd, 99 cells and 1162 um2 after the stock OpenROAD flow, 60.6 x 60.6 um; its routed layout passes DRC and LVS, and the whole-circuit runs simulate its extraction |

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
| Supply power after calibration, tt | | 8.76 | | mW |

The trimmed current is a ratio of IREF, so its accuracy is IREF's accuracy plus the trim error below. The IREF pin sits at 0.4 to 0.8 V over the corners.

## Calibration

RST_N is synchronised to CLK by two flip-flops, so it can be released at any moment, on a CLK edge too. The logic then waits 8 cycles for the bias, and gives each code bit from the MSB down a slot of 4 cycles. In the first cycle of a slot the trial bit is applied and PRECHARGE sets REP to the comparator's threshold, the next two cycles let REP integrate the difference between the replica's current and IREF's mirror, and in the last cycle the comparator is strobed. The edge after the strobe keeps the bit when the replica is weaker. During the search Rb is bypassed, so M1's gate follows NB at once. After the sixth slot DONE rises, the DAC's half-LSB unit comes on, so the final current rounds to the nearer code, and one cycle later the Rb bypass opens.

```
CLK      _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_
RST_N    ___|‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
            |<- 2 ->|<-- 8 cycles -->|<- slot, 4 cycles ->| x 6
PRECHARGE ______________________ ... |‾‾‾|___________|‾‾‾| ... _________
CMP_CLK   ______________________ ... ___________|‾‾‾|____ ... _________
CODE      32                       trial bit on, kept or cleared at each slot's end
DONE      ______________________ ... _____________________ ... ___|‾‾‾‾‾
BYPASS    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾|____
```

DONE rises 33 CLK cycles after RST_N is released (measured from the release edge), and the core current has settled to 0.01 % two cycles after DONE. RST_N must be released after VDD and IREF have settled; the bias reference is within 2 % of its final current 0.25 us after a 1 us ramp at the slowest corner.

![Calibration at tt](lna_calibration.png)

## Performance

The figures in this section predate the shunt feedback, and the README's results table gives those of the present design. The table gives every row of the specification with its limit. The figures come from one whole sign-off run (`bash .ci/run` on commit 36068c9, 2026-12-24): lna_core is extracted from its layout (capacitance only) in the RF, whole-circuit and model benches, lna_cal from its routed layout in the whole-circuit runs, the other blocks are schematics, and the trim rows run the whole circuit on transistors, logic included, with 8 fixed-seed mismatch samples a corner (worst shown). Rows marked pending are not met.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|
| nf_corners | at most 4 dB | 3.34 | 4.19 | 2.92 | 2.51 | extracted core | pending |
| nf_typical | at most 3.5 dB | 3.34 |  |  |  | extracted core | met |
| s11 | at most -7 dB | -5.62 | -5.82 | -5.85 | -5.73 | extracted core | pending |
| s21 | at least 10 dB | 8.87 | 8.28 | 9.26 | 8.56 | extracted core | pending |
| rollett_k | at least 1 | 3.19 | 3.50 | 3.69 | 2.21 | extracted core | met |
| delta | at most 1 | 0.995 | 0.998 | 0.997 | 0.993 | extracted core | met |
| trim_current | at most 5 % | 3.26 (worst of 8) | 3.23 (worst of 8) | 3.59 (worst of 8) | 3.36 (worst of 8) | extracted core and logic, transistors | met |
| cal_cycles | at most 100 cycles | 33 to 33 | 33 to 33 | 33 to 33 | 33 to 33 | same runs | met |
| power | at most 18 mW | 8.76 |  |  |  | same runs | met |
| nf_typical_stretch (stretch) | at most 3 dB | 3.34 |  |  |  | extracted core | not met |
| iip3 (stretch) | at least -12 dBm | 2.03 | -1.73 | -1.74 | 0.73 | model | met |
| function_typical | at least 10 dB | 15.40 |  |  |  | extracted core and logic, transistors | met |
| function | at least 10 dB | 15.40 | 15.28 | 16.24 | 15.49 | extracted core and logic, transistors | met |
| startup | at most 2 us | 0.005 | 0.026 | 0.239 | 0.000 | schematic | met |
| stability | at least 45 deg | 67.0 | 64.8 | 70.3 | 69.8 | schematic | met |
| model_nf | at most 0.3 dB | 1.0e-06 | 9.1e-07 | 1.1e-06 | 1.1e-06 | model against extracted core | met |
| logic_bench | 0 | 0 |  |  |  | Icarus | met |
| logic_reset | 0 | 0 |  |  |  | Icarus | met |
| flow_violations | 0 | 0 |  |  |  | routed lna_cal | met |
| flow_setup | at least 0 ns | 19.907 |  |  |  | routed lna_cal | met |
| flow_hold | at least 0 ns | 0.095 |  |  |  | routed lna_cal | met |

![S11 and S21 at the four corners](lna_sparam.png)

![Noise figure over the band](lna_noise.png)

The noise figure is the extracted core's from a 100 ohm source at 290 K. The two-tone run of the behavioural model at tt gives 15.46 dB of gain, an input P1dB of -12.4 dBm per tone and an IIP3 of 1.96 dBm (`make records` on that run's fitted parameters).

![Two-tone compression of the model at tt](lna_compression.png)

The trim error comes from the replica's mismatch. The histogram shows the replica ratio of `make mismatch` (200 samples a corner). Note that inside the whole circuit the same ratio has a sigma of about 3 % rather than 2 %, as the design notes explain.

![Replica ratio error, four corners](lna_trim_error.png)

![lna_core layout](lna_core_layout.png)

The plots are made by scripts/datasheet_plots.py from the outputs of that sign-off run, `make records` and `make mismatch`; the layout picture is made by layout/lna_core_png.py.

## Board parts

Lg, Ls and the load choke sit on the board. The figures above were simulated with each as an ideal inductor in series with R = 2 pi f L / Q at 1 GHz, and with 150 fF of bond pad from each of RFIN, LS and LD to ground.

| Part | Value | Q at 1 GHz | Purpose |
|---|---|---|---|
| Lg | 10.7 nH | 30 | resonates the input with Cin and M1's Cgs |
| Ls | 0.99 nH | 15 | sets part of the real part of the input impedance, gm·Ls/Cgs |
| Load choke | 30.8 nH | 10 | DC path to VDD; its tank, seen at the gate through Rf, is the input's second resonator, and with Cout it matches the output |

Every RF row holds with the choke and Lg 10 % off their values and Ls 20 % off, one at a time, at tt and ss_hot (`make tolerance` on the extracted core, the design of commit 3642a26). The tightest cases are S11 with Ls 20 % low (-8.05 dB at ss_hot) and S21 with Ls 20 % high (10.77 dB at ss_hot). The series resistance of Ls carries the core's 4 mA at DC, but MB and MR sense their sources at the LS pin beside M1's, so its drop does not move the trim.

## Known limits

- S11 and S21 miss their limits over the band with the 150 fF bond pads included: S11 is -5.6 to -5.8 dB at the band edges, and S21 falls to 8.3 to 9.3 dB at 0.7 or 1.4 GHz. The mid-band gain is 15.3 to 16.3 dB. Three recorded searches of the input and output networks found no point that holds both band edges with the pads.
- The noise figure at the upper band edge exceeds 4 dB at ss_hot (4.19 dB) and at the fast hot low-supply crossing (4.02 dB).
- The trim is made once, at start-up. The core current then follows the bias reference over temperature and supply, and this drift after the trim has not been simulated.
- The trim is limited by the replica's mismatch. All 32 mismatch samples of the sign-off run end within 5 % of 4.0 mA (worst 3.59 %), but 200-sample runs of the replica ratio put its sigma at 1.65 to 1.95 % and up to 1.5 % of dies outside 5 % (at ff_cold).
- The DAC has little range left at the process extremes. In the run above the codes stay within 5 to 55, but in an earlier run with other mismatch draws (`signoff run signoff/lna.toml --release` of commit 46ce178) the search ended at code 0 in two ff_cold samples and at code 63 in one ss_cold sample, each still within 5 %.
- The whole-circuit simulation runs the calibration logic as extracted from its routed layout. On the kit's SPICE view of the cells, which has no junction or wire capacitance, a flip-flop could flip on one time step with no edge at its clock unless the simulator's tolerance was cut to reltol = 1e-4. With the extraction it counts right at the default reltol with a charge tolerance of 1e-16 C.
- While VDD ramps and RST_N is held low, DONE follows VDD up until the reset takes hold near 1 V: in the 36 whole runs of the sign-off it peaked at 0.50 to 1.04 V, 0.23 to 0.32 us into the 0.5 us ramp, before falling to 0 V. DONE is valid once VDD is up.
- After a large code step the comparator can decide a tenth of an LSB wrongly, because M1's gate follows the bias node through a weak bypass switch. This costs at most about one LSB (0.8 to 1.2 %).
- The behavioural model's noise is white and fitted at 1.05 GHz, and its noise correlation is real, so it holds for resistive sources near mid-band.
- Extraction is capacitance only. M1's gate resistance is an explicit resistor computed from the finger geometry.
