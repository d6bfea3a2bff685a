# tenor-lband

tenor-lband is a self-calibrating L-band low-noise amplifier macro on SKY130 for 0.7 to 1.4 GHz. It takes its signal from a 100 ohm antenna port and drives a 50 ohm load. The amplifier is an inductively degenerated cascode with a MIM capacitor CL from the cascode node to ground, which adds a second input resonance near the lower band edge through Cgd, and shunt feedback (Rf with a DC-blocking MIM Cf) from the cascode drain back to the gate, which couples the load choke's tank to the input and flattens the gain over the band. At start-up a six-step SAR trims the bias with a 6-bit current DAC, comparing a 1:16 replica of the core against a 250 uA bench reference, so that the core draws 4.0 mA at every corner.

```
             Lg (board)                                   choke (board) to VDD
 100 ohm ─────┤├── RFIN ─ Cin ─┬─ G ──┐                LD ─┬─ Cout ─ RFOUT ── 50 ohm
                               Rb     ├──── Rf ─ Cf ───────┤   (feedback inside lna_core)
                               │      │  M1 x16 ─ X ─ M2 ───┘
                               │      │   │       │
                  NB ──────────┴ MB/MBC  LS ─ Ls (board) to ground; MB, MR sources on LS
    bias_ref ─ PB,PC ─ trim_dac ─► NB        CL to VSS
    VCAS ───────────────────────────────── M2, MBC, MRC gates
    IREF pin ─ trim_sense ─► REP ◄─ MRC ─ MR (one M1 unit, gate NB)
                  VMID ─┐     │
                      strongarm ─ CMP ─► lna_cal (SAR) ─ CODE[5:0] ─► trim_dac
             CLK, RST_N ─────────────────┘           └─ CMP_CLK, DONE (half-LSB unit on)
```

## Results

The figures are from one whole sign-off run, `bash .ci/run` in a fresh clone of commit 27d17da on 2026-12-25 (89 min 49 s on 8 cores, with an empty HOME). signoff/lna_core.toml and signoff/lna_crossings.toml ended SIGNOFF PASS and signoff/lna.toml SIGNOFF OPEN, with every row met except trim_current, which up to 2 % of dies miss, and one planted fault listed as not caught. lna_core is extracted from its drawn layout (capacitance only) in every bench that holds it, and lna_cal from its routed layout in the whole and lna_cal benches. The other blocks are schematics. signoff's own table labels a row "on the schematic" whenever its bench holds any schematic cell, even where lna_core in it is extracted. Each figure is the worst over the band (S11, S21, NF), over 0.1 to 10 GHz (K, Delta), and over the 8 fixed-seed mismatch samples where a row has them. The tone's gain is the transducer gain at 1.05 GHz, with the same definition as S21. The noise figure holds the 100 ohm source at 290 K and excludes the 50 ohm receiver's own noise.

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

The drawn core alone (signoff/lna_core.toml) gives core_s21 of 13.65, 12.96, 14.66 and 13.57 dB at tt, ss_hot, ss_cold and ff_cold, and passes DRC and LVS for lna_core and the routed lna_cal. signoff/lna_crossings.toml holds NF, S11, S21, K and Delta at five crossings of the process, supply, temperature and passive ranges, and S21 with the code held from a trim at either end of the temperature and supply ranges: the least S21 there is 10.86 dB, and 10.70 dB with a held code, both at ff, 1.71 V, 85 C. All 36 whole-circuit runs counted 40 cycles from the release on a CLK edge, and at the end of the bias wait the core current was steady to 0.003 % in every run. The trim row passes on these fixed draws (worst 2.61 %, ff_cold), but 200 static trims a corner on the extracted core put 0 to 4 dies outside 5 %, so the row is missed on up to 2 % of dies (Design notes, Trim accuracy). signoff/pending lists the rows of the project's own that still miss and the planted Rb fault, which the shunt feedback has made harmless to its row. `signoff run --release` fails while anything is open (Design notes, Release status).

## Set-up and use

Two commands set up a fresh machine and do the work:

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, builds the netlists and runs the whole circuit at typical: power-up, calibration, then a 1.05 GHz tone. It prints the trim code, the core current and the gain. |
| `bash .ci/run` | installs what is missing, builds everything from source and runs the tests (`make test`: pytest, then `signoff run` on signoff/lna_core.toml, signoff/lna_crossings.toml and signoff/lna.toml). |

The project needs the `signoff` command, which is installed on the project's machines, and the tools that it and the Makefile drive: ngspice, xschem, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenVAF, and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME. Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason. Those rows are open work, not a sign-off.

## Board parts

Lg, Ls and the load choke are not part of the IP. The benches model each as an ideal inductor in series with R = 2 pi f L / Q at f = 1 GHz (bench/board.inc). The fixed R makes Q grow with frequency, and Ls keeps its R at DC.

| Part | Value | Q at 1 GHz | Series R |
|---|---|---|---|
| Lg | 10.7 nH | 30 | 2.24 ohm |
| Ls | 0.99 nH | 15 | 0.41 ohm |
| Load choke | 30.8 nH | 10 | 19.4 ohm |

Every RF row holds with the choke and Lg 10 % off their values and Ls 20 % off, one at a time, at tt and ss_hot (`make tolerance` on the extracted core; the table is in the design notes, Board tolerance).

Every fixture also puts 150 fF of bond pad from each of RFIN, LS and LD to ground (bench/board.inc), and ties VSS directly to the board's ground. Every figure holds with VSS tied so. Inductance in that connection, as from bond wires, takes K below 1, so the macro's VSS must reach the board's ground through a connection of negligible inductance.

## Ports of lna_top

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input, after the board's Lg, DC-blocked on chip |
| LS | analog | M1 source, to the board's Ls and ground |
| LD | analog | cascode drain, to the board's choke and VDD |
| RFOUT | output | RF output into 50 ohm, DC-blocked on chip |
| IREF | input | 250 uA reference current, sunk by the bench |
| CLK | input | 10 MHz calibration clock |
| RST_N | input | active-low reset, calibration starts when it rises |
| DONE | output | high once the code is final |
| CODE5..CODE0 | output | trim code, for test |
| VDD, VSS | supply | 1.71 to 1.89 V |

## How it is built

The leaf cells (lna_core, rf_io, bias_ref, trim_dac, trim_sense, strongarm) are xschem schematics in xschem/, netlisted by the Makefile with the kit's xschemrc into build/xschem/. The levels above are hand-written SPICE: spice/lna_amp.spice holds the analog blocks with the code as inputs, and spice/lna_top.spice adds the comparator and the logic.

The calibration logic is rtl/lna_cal.sv. The stock OpenROAD flow places and routes it on sky130_fd_sc_hd (flow/), and `make cal` keeps the routed layout as build/cal/lna_cal.gds, with its port labels on drawn metal (layout/lna_cal_gds.py), and the routed gate netlist as a SPICE subcircuit of kit cells, build/cal/lna_cal.spice (scripts/netlist_to_spice.py). The sign-off checks that layout for DRC and LVS beside lna_core's (signoff/lna_core.toml), extracts it with its capacitance, and the whole-circuit and lna_cal benches simulate that extraction, so the logic runs as the transistors and wires that were drawn. Yosys alone (flow/synth.tcl) also maps the RTL into build/rtl/, for the timing parameters that the lna_cal bench reads.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| spice/ | lna_amp and lna_top |
| rtl/ | lna_cal.sv |
| bench/ | ngspice decks, the board parts and the design sweeps' templates |
| meas/ | Python measurements (numpy, scikit-rf) that the benches' post steps run |
| tests/ | pytest tests, the logic testbench, cases/ and fixtures/ |
| flow/ | the stock OpenROAD flow of lna_cal, and a Yosys synthesis that gives the lna_cal bench its timing parameters |
| layout/ | the Magic script that draws lna_core and its picture, and the script that labels the routed lna_cal |
| model/ | the Verilog-A behavioural model |
| scripts/ | netlist writer, RF sweep, board tolerance, replica mismatch and static-trim runs, trim runs, model records and datasheet figures |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | datasheet, design notes and the design review table |

Design runs outside CI are make targets: `make sweep` (the RF sweep with the shunt feedback and the Bode-Fano bound of the input), `make tolerance` (the sparam, noise and stability benches at tt and ss_hot with each board part off its value), `make mismatch` (200 samples of the replica ratio at each of the four corners), `make trim_mismatch` (200 static trims with mismatch at each corner on the extracted core, with the split of the trimmed current's error into its terms), `make trim` (the 64 codes, Ls's DC drop and the strongarm on REP), `make records` (the behavioural model's compression, IIP3, gain and noise figure over 0.5 to 2 GHz, from a sign-off run's fitted parameters) and `make plots` (the datasheet's figures from a sign-off run's outputs). Their results are in the design notes and the datasheet, both in doc/
