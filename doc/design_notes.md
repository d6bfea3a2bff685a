# Design notes

These notes follow tenor-lband's cuts in order, except that the RF path of the third cut, which added shunt feedback, comes first. Each figure names the run that made it. The sections on the first cut are from schematics with estimated wire loads, since no block was drawn then.

## Whole circuit

lna_amp joins the five analog blocks with the code as inputs, and lna_top adds the strongarm and the synthesised lna_cal. HALF, the DAC's half-LSB unit, is driven by DONE, so it is off while the SAR searches and on once the code is final. The search therefore truncates and the final current rounds to the nearer code.

The small-signal benches (sparam and noise) run lna_amp. Before their analysis they trim the code with the SAR's own search on operating points (bench/trim.inc): each bit from the MSB down is set, an operating point is solved, and the bit is kept when REP is above VMID. HALF is then switched on, as DONE does in the whole circuit. The whole bench runs lna_top on transistors from a VDD ramp of 1 us: RST_N rises together with a CLK rising edge at 2 us, the SAR trims, the core current is read 30 cycles after DONE (averaged over the last microsecond before 13.3 us), CLK stops, and a 10 mV tone at 1.05 GHz is applied from the 100 ohm source for 20 ns. Its gain is the transducer gain 2 |V(RFOUT)| / |Vs| sqrt(100/50), the same definition as S21, fitted over the last ten cycles.

At tt without mismatch, in the whole sign-off run (`bash .ci/run`, with the clock buffer in lna_cal; a single `signoff sim signoff/lna.toml whole --corner tt --samples 0` before the buffer gave the same figures):

| Figure | Value |
|---|---|
| cal_cycles, RST_N release to DONE | 81.0 |
| trim code | 35 |
| core current at DONE | 3.978 mA |
| core current 30 cycles after DONE | 3.996 mA (error 0.11 %) |
| supply power after calibration | 8.68 mW (about 4.8 mA from 1.8 V) |
| gain at 1.05 GHz | 17.51 dB |

The small-signal bench's own search finds the same code (35) at tt, and its S21 at 1.05 GHz is 17.51 dB, equal to the tone's gain. The core current rises by 0.5 % after DONE, which is the half-LSB unit coming on and M1's gate following NB through Rb.

Note that bias_ref's VCAS is 1.40 V at tt, where the RF sweep assumed the value that puts X at 0.5 V (1.46 to 1.67 V over the corners). X therefore sits at 0.33 to 0.35 V at tt in the full circuit (operating points of the sparam bench after its trim). The match of MR's drain to X and the headroom at the corners follow from it, so VCAS is the first thing to revisit.

## RF path with shunt feedback

The first two cuts had one resonator at each port, and no search of their sizes and board values met S11, S21 and the corner noise figure once the 150 fF bond pads were in the fixture. The third cut closes the RF rows with shunt feedback from the cascode drain to the gate. Rf (res_high_po) and Cf (MIM, to block DC) run from LD back to G inside lna_core, so their wire is drawn and extracted. Through Rf the choke's tank loads the gate, which adds a second resonator to the input, and the feedback trades the surplus mid-band gain for bandwidth at the output.

### Why one resonator could not do it

The gate is a series R-C: gm·Ls/Cgs in series with Cgs and CL's Miller branch. For such a load the Bode-Fano bound, with a flat reflection over a band from ω1 to ω2, is

    ln(1/|Γ|) ≤ π · R · C · ω1 · ω2 / (ω2 - ω1),

so an S11 of -7 dB (|Γ| = 0.447) over 0.7 to 1.4 GHz needs R·C of at least about 29 ps. The gate of the second cut had about 65 ps at 1.4 GHz, so the row sat inside the lossless bound (about -15.7 dB), but one series resonator with the RFIN pad reaches only about -4.8 dB and two about -9.5 dB. The output was the same story: the choke and Cout formed one L-section that lifted 50 ohm to about 620 ohm at LD with Q near 3.4, so the gain peaked at 1.05 GHz and fell 6 to 7 dB at both edges, where 10 dB needs only about 80 ohm at 0.7 GHz and 170 to 190 ohm at 1.4 GHz. The second cut measured S11 of -5.62 to -5.85 dB, S21 of 8.28 to 9.26 dB and NF of 4.19 dB at ss_hot on the extracted core (clean-clone `.ci/run` of commit 2dfe76b). The bound figures are hand analysis of that cut. `make sweep` computes the same bound from its own netlist, with the feedback taken out and Lg removed, from the series R and C at 1.4 GHz (scripts/rf_sweep.py, `make sweep` at the present point, tt):

| Port | Netlist | R (ohm) | C (pF) | Bode-Fano bound (dB) | One series L from 100 ohm (dB) |
|---|---|---|---|---|---|
| gate | with wire loads | 48.6 | 1.311 | -15.3 | -4.6 |
| RFIN (with the pad) | with wire loads | 38.5 | 1.350 | -12.5 | -3.8 |
| gate | without wire loads | 50.6 | 1.295 | -15.7 | -4.8 |
| RFIN (with the pad) | without wire loads | 40.0 | 1.334 | -12.8 | -3.9 |

The bound leaves room for the row, and one resonator does not reach it. With the feedback the same netlist reaches -9.60 dB at tt with wire loads.

### Design point

| Part | Value | Reason |
|---|---|---|
| Rf | res_high_po 1.41/9.8 um, 2.5 kohm | with the choke's tank it sets the real part at G. Less Rf raises S21 at 1.4 GHz and lowers K |
| Cf | four cap_mim_m3_1 units of 25.64 um, 5.3 pF | a short at RF next to Rf, bottom plates on LD so that their substrate capacitance loads LD and not G |
| CL | 0.84 pF | the second input resonance near 0.7 GHz (below) |
| Cin | 21.9 pF | DC block and part of the input match |
| Cout | 0.95 pF | output match with the choke |
| MBYP (Rb bypass) | 10/0.15 um, two fingers | G follows NB during calibration (Design failures of the third cut) |
| Lg | 10.7 nH, Q = 30 | board |
| Ls | 0.99 nH, Q = 15 | board |
| Load choke | 30.8 nH, Q = 10 | board |

The point started from the scratch point of review row 32, found on the schematic with the pads and wire loads (Rf 3.23 kohm, Cf 5.32 pF, Lg 10.7, Ls 1.14, choke 33.8 nH, CL 0.22 pF, Cin 15.0, Cout 1.085 pF), with CL then raised to 0.84 pF so that it keeps its job. A coordinate search of Lg, Ls, the choke, Rf, Cf, Cin and Cout on scratch copies of the sign-off decks with the extracted core (CL held, about 100 points at four corners) then traded some K for S11 and S21 margin. The aims of the search were S11 of -9 dB, S21 of 11.5 dB, NF of 3.0 dB at tt and K of 1.3 at every corner. No point reached all four, because every step that raised S21 at 1.4 GHz lowered K below the band, where Rf's loop through the choke is strongest.

### Results on the extracted core

Sign-off decks through `signoff sim` (sparam and noise benches, lna_core extracted from its drawn layout with capacitance) at the chosen point, the design of commit 3642a26. The clean-clone sign-off of that commit gave the same figures. Each figure is the worst over 0.7 to 1.4 GHz, K and |Δ| over 0.1 to 10 GHz.

| Corner | S11 (dB) | S21 (dB) | S21 at 1.05 GHz (dB) | NF (dB) | K min | \|Δ\| max | Trim code |
|---|---|---|---|---|---|---|---|
| tt | -9.96 | 12.10 | 16.40 | 2.23 | 1.250 | 0.927 | 31 |
| ss_hot | -9.26 | 11.08 | 15.97 | 2.79 | 1.273 | 0.947 | 50 |
| ss_cold | -10.59 | 12.70 | 17.44 | 1.84 | 1.182 | 0.942 | 50 |
| ff_cold | -8.66 | 11.85 | 16.41 | 1.74 | 1.211 | 0.892 | 8 |

Every RF row is met at every corner. Against the aims, S11 at ff_cold (-8.66 dB at 0.7 GHz), S21 at ss_hot (11.08 dB at 1.4 GHz) and K at every corner (1.18 to 1.27, least at 0.32 to 0.49 GHz and at 1.78 GHz at ss_cold) fall short, and the noise figure has a wide margin.

### Sweep with the feedback

`make sweep` (scripts/rf_sweep.py, 1926 runs in 14 min 41 s on 2 workers) holds Rf and Cf in its own netlist of the core, with estimated wire loads and an ideal bias, and checks first that its base point equals the netlisted schematic and bench/board.inc. At the point that the sign-off benches gave before the last tuning (Rf 3.23 kohm, Cin 15 pF, Cout 1.085 pF, Ls 1.14 nH, choke 33.8 nH) its netlist without wire loads agreed with the sign-off decks on the schematic within 0.08 dB at tt, ss_hot and ss_cold and 0.29 dB of S11 at ff_cold, where the real bias puts X higher than the sweep's 0.5 V. At the present point:

| Corner | Netlist | S11 max (dB) | S11 at 0.7 GHz (dB) | S21 min (dB) | S21 at 1.05 GHz (dB) | NF max (dB) | K min |
|---|---|---|---|---|---|---|---|
| tt | wire loads | -9.60 | -9.60 | 12.38 | 16.24 | 2.12 | 1.243 |
| ss_hot | wire loads | -9.42 | -11.05 | 11.45 | 15.94 | 2.62 | 1.267 |
| ss_cold | wire loads | -10.64 | -12.15 | 12.96 | 17.25 | 1.74 | 1.177 |
| ff_cold | wire loads | -8.38 | -8.38 | 11.30 | 15.96 | 1.74 | 1.214 |

Removing CL from the sweep's netlist costs 2.06, 2.52, 2.84 and 1.42 dB of S11 at 0.7 GHz at tt, ss_hot, ss_cold and ff_cold. The sweep's search, scored on the aims and on that 1 dB step, found a point with better margins on the schematic (Rf 2.85 kohm, Cf 6.24 pF, Lg 11.02 nH, Ls 1.175 nH, choke 28.06 nH, CL 0.47 pF, Cin 21.5 pF, Cout 1.27 pF: S11 -8.57 dB, S21 11.45 dB, K 1.246 without wire loads), but its CL is worth only 0.79 dB at 0.7 GHz, so it fails CL's aim, and with wire loads its S21 falls to 11.05 dB. The present point stays. The full tables are written to build/sweep/.

### CL's share of the match

CL's Miller branch must still give the specification's second resonance near the lower band edge. At 0.84 pF, ωCL is about 3.7 mS at 0.7 GHz, and Rf supplies the rest of the low-edge match. The table is from the scratch decks of the coordinate search (the sign-off decks' text with the extracted core and only CL's size changed, without signoff's start-up file, which moves figures by up to 0.05 dB). S11 at 0.7 GHz is the figure that CL moves.

| CL | tt: S11 worst / at 0.7 GHz | ss_hot: S11 / at 0.7 | ff_cold: S11 / at 0.7 | S21 worst (dB) | NF worst (dB) | K min |
|---|---|---|---|---|---|---|
| removed | -7.93 / -7.93 | -8.01 / -9.08 | -7.24 / -7.24 | 11.93 | 2.48 | 1.167 |
| 0.46 pF | -9.00 / -9.00 | -8.81 / -10.47 | -7.98 / -7.98 | 11.55 | 2.63 | 1.195 |
| 0.84 pF (chosen) | -9.93 / -9.96 | -9.23 / -11.63 | -8.65 / -8.65 | 11.06 | 2.79 | 1.185 |
| 1.60 pF | -10.06 / -11.98 | -8.89 / -13.55 | -10.14 / -10.14 | 9.96 | 3.18 | 1.163 |

Removing CL costs 2.0 dB of S11 at 0.7 GHz at tt, 2.6 dB at ss_hot and 1.4 dB at ff_cold, and without it S11 at ff_cold is only 0.24 dB inside its limit. A larger CL helps the low edge further but costs S21 at 1.4 GHz (9.96 dB at ss_hot with 1.6 pF, below the row) and noise, so 0.84 pF is where the two meet.

### Rf's noise

Rf's current enters at G and leaves LD in phase, so it costs more than Rs/Rf. At 1.4 GHz and ss_hot, the device contributions of .noise on the extracted core (scratch copy of the noise deck with a summary at 1.4 GHz) give F = 1.90 (2.79 dB): the source 1.00, Rf 0.131, M1's gate resistance 0.022, Lg 0.015, the choke 0.004, Ls and Rb 0.003 each, and the transistors the rest. Rf therefore costs about 0.31 dB at the band's worst point, more than the 0.06 to 0.10 of the plan's budget, because Rf is 2.5 kohm rather than 3.2 kohm.

### Stability of the feedback

K and |Δ| assume a network with no poles in the right half plane, so the Rf loop is shown directly. The stability bench breaks it with a probe in series with Cf (every MIM with a plate on FB, which finds the four units of the extraction too) and measures the loop gain by double injection. |T| never reaches 1, so its gain margin is the figure. The NB follower's loop is broken with the Rb bypass closed and open, because Cf adds to the 22 pF that NB drives through the bypass.

Stability bench at the chosen point (`signoff sim signoff/lna.toml stability`, lna_core extracted), phase margins in degrees:

| Corner | bias_ref | Follower, bypass open | Follower, bypass closed | Replica, precharge | Replica, integrating | Rf loop peak (dB) | Rf loop gain margin (dB) | Worst phase margin |
|---|---|---|---|---|---|---|---|---|
| tt | 84.8 | 73.3 | 68.8 | 67.5 | 98.6 | -4.78 | 23.0 | 67.5 |
| ss_hot | 85.9 | 72.0 | 90.1 | 64.9 | 79.3 | -6.53 | 24.9 | 64.9 |
| ss_cold | 82.9 | 70.5 | 94.7 | 73.0 | 80.7 | -4.71 | 23.5 | 70.5 |
| ff_cold | 83.8 | 75.0 | 58.9 | 70.3 | 140.7 | -2.59 | 20.4 | 58.9 |

The Rf loop peaks near the choke's tank (0.7 to 0.8 GHz) with |T| of 0.74 at most (ff_cold), and where its phase passes 180 degrees |T| is 20 dB or more below 1. The wider bypass switch brings the follower's loop with the bypass closed down to 58.9 degrees at ff_cold (it was above 90 degrees with the 1 um switch), which is still the worst loop there and above the row's 45 degrees.

### Board tolerance

`make tolerance` (scripts/board_tolerance.py) runs the sparam, noise and stability benches at tt and ss_hot on the extracted core with one board part off its value at a time, through `signoff sim --at`. The table is from the run at the chosen point (176 s).

| Case | Corner | S11 (dB) | S21 (dB) | NF (dB) | K min | \|Δ\| max | Phase margin (deg) | Rf loop peak (dB) | Rf loop gain margin (dB) |
|---|---|---|---|---|---|---|---|---|---|
| nominal | tt | -9.96 | 12.10 | 2.23 | 1.250 | 0.927 | 67.5 | -4.78 | 23.0 |
| nominal | ss_hot | -9.26 | 11.08 | 2.79 | 1.273 | 0.947 | 64.9 | -6.53 | 24.9 |
| choke +10 % | tt | -9.79 | 11.81 | 2.22 | 1.231 | 0.927 | 62.6 | -4.29 | 22.9 |
| choke +10 % | ss_hot | -9.12 | 10.78 | 2.79 | 1.251 | 0.948 | 65.0 | -6.02 | 24.9 |
| choke -10 % | tt | -8.29 | 12.14 | 2.23 | 1.272 | 0.927 | 67.4 | -5.32 | 23.0 |
| choke -10 % | ss_hot | -9.39 | 11.44 | 2.79 | 1.299 | 0.947 | 64.9 | -7.13 | 24.9 |
| Lg +10 % | tt | -9.76 | 12.05 | 2.27 | 1.252 | 0.928 | 67.5 | -4.50 | 22.5 |
| Lg +10 % | ss_hot | -9.02 | 11.02 | 2.83 | 1.275 | 0.948 | 64.9 | -6.25 | 24.4 |
| Lg -10 % | tt | -9.49 | 12.11 | 2.20 | 1.248 | 0.927 | 67.5 | -5.06 | 23.5 |
| Lg -10 % | ss_hot | -9.25 | 11.10 | 2.76 | 1.271 | 0.947 | 64.9 | -6.80 | 25.4 |
| Ls +20 % | tt | -10.69 | 11.79 | 2.23 | 1.275 | 0.927 | 67.5 | -4.99 | 22.5 |
| Ls +20 % | ss_hot | -10.48 | 10.77 | 2.80 | 1.273 | 0.947 | 65.0 | -6.73 | 24.5 |
| Ls -20 % | tt | -8.68 | 12.37 | 2.23 | 1.224 | 0.927 | 67.5 | -4.58 | 23.6 |
| Ls -20 % | ss_hot | -8.05 | 11.36 | 2.79 | 1.244 | 0.947 | 64.9 | -6.33 | 25.5 |

Every RF row, K above 1 and the stability row hold in every case. The tightest are S11 with Ls 20 % low at ss_hot (-8.05 dB) and S21 with Ls 20 % high at ss_hot (10.77 dB).

### Whole circuit with the feedback

The whole bench still calibrates with Rf and Cf in place. Without mismatch, at the four corners side by side (`signoff sim signoff/lna.toml whole --samples 0`, lna_core and lna_cal extracted, 10 min 23 s for the four with other runs on the machine):

| Corner | Cycles to DONE | Code | Core current (mA) | Error (%) | Power (mW) | Gain at 1.05 GHz (dB) |
|---|---|---|---|---|---|---|
| tt | 33.0 | 31 | 3.985 | 0.38 | 8.76 | 16.34 |
| ss_hot | 33.0 | 50 | 3.987 | 0.32 | 8.30 | 15.91 |
| ss_cold | 33.0 | 50 | 3.988 | 0.30 | 8.30 | 17.38 |
| ff_cold | 33.0 | 8 | 3.977 | 0.58 | 9.20 | 16.35 |

The codes equal those of the small-signal benches' search. The mismatch samples are in the sign-off run.

`make trim` was run again with the feedback and the 10 um bypass switch (build/trim_runs/trim_runs.md). The 64-code sweep keeps the code nearest 4.0 mA at every corner, and Ls's DC drop moves the trimmed current by 0.05 to 0.19 %. The strongarm deck still decides 0.1 LSB wrongly after a code step or a railed slot in 4 of 10 slots at ss_cold, and in none at ff_cold (1 before). With G now following NB, the wrong slots are those where REP is still 75 to 466 mV from VMID after its precharge, so REP's precharge at ss_cold is the open cause. The case stays listed as comparator_after_step.

### Sign-off run

`bash .ci/run` in a fresh clone of commit 3642a26 with an empty HOME took 52 min 1 s on 8 cores. signoff/lna_core.toml ended SIGNOFF PASS (core_s21 12.34, 11.55, 13.24 and 12.88 dB), and signoff/lna.toml SIGNOFF OPEN with all 20 rows met and rb_short_length the one open item. The spec check took 2918 s and the faults 28 s. All 36 whole runs counted 33 cycles. The trim error's worst samples were 4.15, 3.60, 4.28 and 4.92 % at tt, ss_hot, ss_cold and ff_cold, and in every corner sample 2 is the worst, 3.6 to 4.9 % high. The eight samples average 0.6 to 1.1 % high, where the nominal runs end 0.3 to 0.6 % low, so the mean term of review row 36 has changed sign with the new draws and is still to be found.

A second clean-clone run, of commit c154b46 (documents changed since 3642a26), took 50 min 32 s with the same verdicts (spec check 2813 s), and its values.csv is identical.

Wall time of each run in the first of those sign-offs, read from the run folders, with up to 8 runs side by side:

| Bench | Runs | Time a run |
|---|---|---|
| whole, nominal | 4 | 559 to 601 s |
| whole, samples | 32 | 535 to 646 s |
| cal_logic | 1 | 364 s |
| flow | 1 | 95 s |
| startup | 4 | 58 to 61 s |
| model | 4 | 22 to 24 s |
| stability | 4 | 12 to 18 s |
| sparam | 4 | 5 to 7 s |
| noise | 4 | 5 to 8 s |
| logic | 1 | 1 s |

### Design failures of the third cut

| Failure | Cause | Fix |
|---|---|---|
| With Cf in place the whole bench read the core 2.8 % low at ss_cold without mismatch (3.86 mA at DONE, 3.89 mA at the read), where the code equalled the small-signal search's. | The 1 um Rb bypass switch is about 72 kohm at ss_cold (NB at 0.84 V on its source, and the narrow device's threshold), so it did not hold G at NB. G settled through Rb and Cin + Cf + Cgs, now 22 pF, with a time constant near 1.6 us, and was still rising at the read (3.985 mA in a copy of the bench run on to 9.6 us). | MBYP is 10 um in two fingers (2.65 kohm at ss_cold). The same run then reads 3.995 mA at DONE and an error of 0.37 %, and the four corners without mismatch end 0.30 to 0.58 % from 4.0 mA. The follower's loop with the bypass closed drops to 58.9 degrees at ff_cold. |
| The stability bench's first cut of the Rf loop, with Cf's plates as the probe's input side, gave -T/(1 + 2T) in place of T. | The loop's signal returns to G through Cf, so Cf's side of the cut is the loop's output. | Cf's plates move to a node of their own on the probe's output side. A toy loop in tests/test_stability.py holds both directions. |
| The model bench failed at every corner with the feedback: the input's reactance fitted a negative L, and the gain fitted no resonator and pole. | With Rf the input has two resonances in the band, so no series R-L-C follows it, and the voltage gain peaks within the band with no pole above it. | The input is taken as R and one reactance exact at 1.05 GHz. The band shape may peak up to an octave outside the band, and where no pole fits it falls back to a resonator alone, which may be overdamped. `signoff sim signoff/lna.toml model` then fits a resonator alone at tt and ff_cold (Q 0.61 and 0.77) and a resonator at 1.65 GHz with a pole at 0.33 to 0.37 GHz at ss_hot and ss_cold, and gives NF errors near 1e-6 dB, S21 within 0.077 dB of the core over the band and IIP3 of -5.35 to -3.32 dBm at the four corners. The model's S11 is right only at 1.05 GHz. |
| The planted Rb slip (tests/faults/rb_short_length.patch) no longer fails nf_typical. | With the feedback the impedance at G is low, so 5 kohm of Rb raises the noise figure at tt only from 2.23 to 2.34 dB. | The fault stays and is listed in signoff/pending as not caught. tests/faults/gate_resistance_per_unit.patch (M1's gate resistance ten times too high) is the circuit fault that moves the model's figures now. A Cout with its digits swapped failed s21 too, but the model's fit failed on it outright, so it moves no model figure and was not kept. |
| The stability bench ignored `--at` for the board parts. | It included the kit's header before bench/board.inc, and ngspice keeps the last `.param` of a name. | The header is included after board.inc, as in the decks. |

## RF path of the first two cuts

The core is 16 unit nfet_01v8 cells of 50/0.15 um for M1, a cascode M2 of 40 um in eight parts, and a 1 pF MIM (CL) from X to VSS. M2 is kept small on purpose, because its low gm2 makes the Miller branch of CL strong enough to add the second input resonance near the lower band edge. The board values and the device sizes come from one schematic sweep at tt and ss_hot (`make sweep`, tables below). The sweep trims the core to 4.0 mA with a bench current into NB and sets VCAS so that X sits at 0.5 V. The full circuit trims the current, but its VCAS is lower (see the whole circuit above).

| Part | Value | Where |
|---|---|---|
| M1 | 16 x nfet_01v8 W=50 L=0.15 | lna_core |
| M2 | 8 x nfet_01v8 W=5 L=0.15 | lna_core |
| MB | 2 x nfet_01v8 W=25 L=0.15 | lna_core |
| MBC (MB's cascode) | nfet_01v8 W=5 L=0.15, one M2 unit | lna_core |
| MR, MRC | W=50 L=0.15, W=3.5 L=0.15 | lna_core |
| Dummies | 4 x W=50 L=0.15 | lna_core |
| CL | cap_mim_m3_1 22.21 x 22.21 um (1 pF) | lna_core |
| Cin | cap_mim_m3_1 70.56 x 70.56 um (10 pF) | rf_io |
| Shunt MIM at RFIN | not fitted (the sweep found no gain from it) | rf_io |
| Rb | res_high_po W=0.35 L=50 (about 50 kohm) | rf_io |
| Cout | cap_mim_m3_1 21.06 x 21.06 um (0.9 pF) | rf_io |
| Decoupling | NB 2 pF, VCAS 4 pF, VMID 3 pF | rf_io |
| Lg | 24 nH, Q = 30 at 1 GHz | board |
| Ls | 2.2 nH, Q = 15 at 1 GHz | board |
| Load choke | 26 nH, Q = 10 at 1 GHz | board |

The board parts are in bench/board.inc as an ideal L with the series R of its Q at 1 GHz. The values are `.param` lines (lg_nh, ls_nh, ld_nh) that a bench can override.

The choke and Cout form a high-pass L-section that raises the drain load above 50 ohm in band. A 0.9 pF Cout with a 26 nH choke peaks the gain near 1.05 GHz and still holds S21 above 10 dB at 1.4 GHz, where the input network gives the least gain.

### Chosen point

Figures from `make sweep` at the chosen point (the xschem netlists of lna_core and rf_io, with their estimated wire loads), worst over 0.7 to 1.4 GHz for S11, S21 and NF and over 0.1 to 10 GHz for K and Delta. In this sweep the bench sets VCAS so that X sits at 0.5 V.

| Corner | S11 max (dB) | S21 min (dB) | NF max (dB) | K min | Delta max |
|---|---|---|---|---|---|
| tt | -7.05 | 11.17 | 2.34 | 3.41 | 0.987 |
| ss_hot | -8.04 | 10.18 | 3.00 | 4.79 | 0.986 |
| ss_cold | -8.17 | 11.09 | 2.06 | 4.06 | 0.985 |
| ff_cold | -5.79 | 12.33 | 1.80 | 2.26 | 0.988 |

The worst points are S11 at 0.7 GHz and S21 and NF at 1.4 GHz. The margins at tt and ss_hot are a few hundredths of a dB, so pads and extracted wiring will push S11 at 0.7 GHz and S21 at 1.4 GHz over their limits unless the input network gets more room. Delta stays near 0.99 at the low end of the range, where both ports are almost fully reflective.

Note that the NF here and in the noise bench excludes the receiver. The 50 ohm load is noiseless (`noisy=0`), as for a two-port's noise figure, and the source resistor is held at 290 K.

### Sweep table

The tables below are from `make sweep` (scripts/rf_sweep.py, 580 schematic runs in about 2 minutes on 2 jobs). The full table is written to build/sweep/table.md. In these runs MRC was still 4 um and MB had no cascode, which the sweep's bias (a bench current into NB and VCAS set for X = 0.5 V) does not see.

#### Chosen point at every corner, from the sweep

| M1 unit W/L (um) | M2 W (um) | CL (pF) | Cin (pF) | Csh (pF) | Cout (pF) | Lg (nH) | Ls (nH) | choke (nH) | MRC W (um) | M2 parts | corner | S11 dB at 0.7/1.05/1.4 GHz | S21 dB | NF dB | K min | gm/ID MR | sigma % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 50/0.15 | 40 | 1 | 10 | 0 | 0.9 | 24 | 2.2 | 26 | 4 | 8 | tt | -7.0 / -16.8 / -8.2 | 12.5 / 17.4 / 11.1 | 1.11 / 1.29 / 2.35 | 3.41 | 15.4 | 2.70 |
| 50/0.15 | 40 | 1 | 10 | 0 | 0.9 | 24 | 2.2 | 26 | 4 | 8 | ss_hot | -8.0 / -20.9 / -8.8 | 13.5 / 16.7 / 10.1 | 1.43 / 1.68 / 3.02 | 4.80 | 14.7 | 2.57 |
| 50/0.15 | 40 | 1 | 10 | 0 | 0.9 | 24 | 2.2 | 26 | 4 | 8 | ss_cold | -8.1 / -20.8 / -9.0 | 14.4 / 17.5 / 11.0 | 0.93 / 1.13 / 2.08 | 4.07 | 17.2 | 3.02 |
| 50/0.15 | 40 | 1 | 10 | 0 | 0.9 | 24 | 2.2 | 26 | 4 | 8 | ff_cold | -5.8 / -13.4 / -8.6 | 12.3 / 18.3 / 12.8 | 0.85 / 1.03 / 1.82 | 2.26 | 18.7 | 3.28 |

| corner | delta max | K min at (GHz) | X (V) | MR drain - X (mV) | VCAS (V) |
|---|---|---|---|---|---|
| tt | 0.987 | 3.41 at 1.26 | 0.512 | 14.0 | 1.594 |
| ss_hot | 0.986 | 4.80 at 1.41 | 0.510 | 29.8 | 1.662 |
| ss_cold | 0.985 | 4.07 at 1.41 | 0.511 | 23.5 | 1.665 |
| ff_cold | 0.988 | 2.26 at 1.26 | 0.509 | -35.7 | 1.460 |

#### Refined grid, best points by the worse of tt and ss_hot

| M1 unit W/L (um) | M2 W (um) | CL (pF) | Cin (pF) | Csh (pF) | Cout (pF) | Lg (nH) | Ls (nH) | choke (nH) | MRC W (um) | M2 parts | corner | S11 dB at 0.7/1.05/1.4 GHz | S21 dB | NF dB | K min | gm/ID MR | sigma % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 50/0.15 | 40 | 1 | 10 | 0 | 0.9 | 24 | 2.2 | 26 | 4 | 8 | tt | -7.0 / -16.8 / -8.2 | 12.5 / 17.4 / 11.1 | 1.11 / 1.29 / 2.35 | 3.41 | 15.4 | 2.70 |
| 50/0.15 | 40 | 1 | 10 | 0 | 0.9 | 24 | 2.2 | 26 | 4 | 8 | ss_hot | -8.0 / -20.9 / -8.8 | 13.5 / 16.7 / 10.1 | 1.43 / 1.68 / 3.02 | 4.80 | 14.7 | 2.57 |
| 50/0.15 | 40 | 1 | 10 | 0 | 1.1 | 24 | 2.2 | 22 | 4 | 8 | tt | -7.0 / -17.6 / -8.0 | 12.6 / 16.9 / 11.0 | 1.11 / 1.30 / 2.35 | 3.61 | 15.4 | 2.70 |
| 50/0.15 | 40 | 1 | 10 | 0 | 1.1 | 24 | 2.2 | 22 | 4 | 8 | ss_hot | -8.0 / -21.5 / -8.7 | 13.4 / 16.1 / 10.0 | 1.43 / 1.69 / 3.02 | 5.14 | 14.7 | 2.57 |
| 55/0.15 | 40 | 1 | 10 | 0 | 0.9 | 24 | 2.2 | 22 | 4 | 8 | tt | -7.8 / -12.9 / -7.1 | 9.9 / 16.5 / 11.3 | 1.12 / 1.41 / 2.65 | 3.69 | 15.7 | 2.61 |
| 55/0.15 | 40 | 1 | 10 | 0 | 0.9 | 24 | 2.2 | 22 | 4 | 8 | ss_hot | -9.0 / -16.0 / -7.7 | 10.8 / 16.3 / 10.2 | 1.44 / 1.83 / 3.38 | 5.25 | 15.0 | 2.50 |
| 45/0.15 | 30 | 0.7 | 10 | 0 | 1.1 | 24 | 2 | 22 | 4 | 8 | tt | -7.0 / -15.6 / -7.4 | 12.4 / 16.9 / 11.1 | 1.11 / 1.19 / 2.07 | 3.61 | 15.0 | 2.76 |
| 45/0.15 | 30 | 0.7 | 10 | 0 | 1.1 | 24 | 2 | 22 | 4 | 8 | ss_hot | -8.2 / -17.8 / -8.1 | 13.2 / 15.9 / 9.9 | 1.43 / 1.54 / 2.63 | 4.88 | 14.3 | 2.64 |

### Trade of the unit length

A longer unit L lowers gm/ID in MR and the kit's mismatch geometry factor, and lowers M1's fT. The geometry factor of nfet_01v8 is (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999), which gives 1.39 at 50/0.15 and 1.19 at 50/0.3. At L = 0.3 um the sigma target is in reach (1.48% at 70/0.3 in the coarse grid), but no point at L = 0.2 um or above meets S11, S21 and NF together. The 0.7 GHz match and the 1.4 GHz gain are the rows it costs. We therefore chose L = 0.15 um and left the replica sigma above its target.

### Rows not met

| Row | Best figure | Run |
|---|---|---|
| S11 at ff_cold | -5.79 dB at 0.7 GHz (limit -7 dB) | `make sweep`, chosen point |
| Replica sigma at 50/0.15 | 2.28% at tt, 2.26% at ss_hot (target 1.5%) | `make mismatch` |
| Replica sigma, any point that meets the RF rows | 2.48% (formula) | `make sweep` |
| MR drain against X | -36 to +30 mV over the corners with MRC at 4 um (target 5 mV) | `make sweep`, chosen point |

The MR drain is off because M2 runs at a large overdrive (VCAS of 1.46 to 1.67 V) to keep gm2 low, so MRC at REP = VMID sits close to the edge of saturation. Its drain moves with corner while M2's does not. A longer M2 and MRC, or a wider M2 with a weaker CL branch, would shrink the spread.

### Replica mismatch

`make mismatch` runs 200 operating points of I(M1)/(16 I(MR)) at tt and ss_hot with the combined library's continuous models, MC_MM_SWITCH=1 and `.option seed` from 1 to 200. REP is held at VMID by a bench source and VCAS puts X at 0.5 V. A probe first checks that seeds 1 and 2 differ and that seed 1 repeats. The run below is with MRC at 3.5 um (111 s of CPU time).

| Corner | Mean ratio | Sigma (%) | Min | Max | MR drain - X (mV) |
|---|---|---|---|---|---|
| tt | 1.0110 | 2.28 | 0.9489 | 1.0628 | -7.1 |
| ss_hot | 1.0002 | 2.26 | 0.9383 | 1.0497 | 4.7 |

A sigma of 2.3 % leaves 3 sigma at 6.8 %, against 5 % for the whole trim error, so the trim current row can miss on a few of its mismatch samples.


## Bias and trim

### Reference (bias_ref)

The bias starts from a self-biased VGS/R loop. The sense device M1 (nfet_01v8_lvt, 2.25/4 um) sits with its gate on top of R1 (res_high_po, 1 x 268 um), so the loop settles where I·R1 equals VGS of M1, about 9.5 uA and 0.82 V at tt. M1 runs at about 17 uA per square, just above its zero-temperature-coefficient point, where VGS rises by about 2% from -20 to 85 C. That small positive slope offsets part of the resistor's own temperature coefficient (+5.6% over the range in the kit's model).

The follower M2 closes the loop. We use the native nfet_03v3_nvt there because a 1.8 V device with 0.8 V of source bias needs about 0.65 V of VGS. That leaves M5 only 0.27 V of VSD at ss_cold, and its copy then runs 10% low. With the native device, sense_drain sits within 0.2 V of loop_gate, so M5 and M6 see nearly the same VSD. C1 (200 fF MIM) on sense_drain sets the loop's dominant pole.

The start-up is a weak pull-up M7 (pfet_01v8, 0.42/20 um) on node start, which M8 pulls low as soon as sense_gate rises. While the loop is dead, start is high and M9 drags loop_gate down, which turns on the top mirror and lifts sense_gate. In the running state start sits at 10 mV and M9 carries no current. An operating point started from the zero state (loop_gate at VDD, sense_gate and sense_drain at 0 V) lands in the running state at tt, ss_hot, ss_cold and at ff with low resistors, 1.89 V and 85 C.

The DAC's gate lines come from two copies of M1. M3 sinks its current from a diode of four DAC units with their cascodes, so PB carries exactly four LSB of current and the unit mirrors in the DAC see the same VSD as the diode. M4 (half of M1) feeds the long diode M10, which sets PC so that the unit mirrors run at 0.35 to 0.42 V of VSD.

VCAS is a diode-connected nfet_01v8 (M12, 0.6/0.15 um) carrying 9.5 uA on top of R2 (res_high_po, 1 x 166 um). The drop on R2 is I·R2 = VGS(M1)·R2/R1, about 0.48 to 0.50 V at every corner, and M12 adds the VGS of M2 at its own current density (16 uA per um of width at L = 0.15 um). Note that M12 must follow M2's final density. If M2 ends at 80/0.15 um for 4 mA (50 uA/um), M12 needs more current or the same density by a longer L, because the width for 9.5 uA would fall below the kit's minimum.

The whole of bias_ref draws 42.5 uA at tt (36 uA at ss_hot, 51 uA at ff_cold).

### Current DAC (trim_dac)

Every current cell is a unit of a pfet_01v8_lvt mirror (2/2 um, gate PB) under a pfet_01v8_lvt cascode (4/0.5 um), both repeated as instances. The fixed part is 68 units plus a half unit (1/2 um mirror, 2/0.5 um cascode) with cascode gates on PC, so it gives 68.5 LSB. B0 to B5 switch 1 to 32 units and HALF switches one half unit, which gives I(NB) = LSB · (68.5 + code + 0.5·HALF). The first cut had 73 units; section Calibration timing and corners gives the reason for the change. With PB made from four units, one LSB is a quarter of the reference current, 2.385 uA at tt.

A unit is switched at its cascode gate. A local inverter drives a transmission gate from PC to the cascode gate and a pull-up to VDD, so a unit is either a normal cascode or fully off. The switches carry no DC current and add no error to the unit ratio. The inverters, pass gates and pull-ups are minimum-length pfet_01v8 and nfet_01v8.

The cascoded DAC keeps its current to within 1% down to VDD - NB = 0.45 V at ss_cold (full scale, NB forced by a source), and loses 0.75% at VDD - NB = 0.5 V (run: plain ngspice DC sweep of NB on the netlisted bias_ref and trim_dac at ss_cold). At the other three corners the 1% point sits at 0.51 to 0.52 V. NB itself sits at 0.74 to 0.88 V with one M1 unit as the diode, which leaves at least 0.83 V.

### IREF mirror and VMID (trim_sense)

The current that the bench sinks from IREF flows through ten cascodes (pfet_01v8_lvt, 20/0.5 um) and R1 (res_high_po, 2 x 7 um) into the mirror gate of ten 20/2 um devices. The drop on R1, about 0.33 V at 250 uA, is what the mirror devices get as VSD, so one diode biases both the mirror and its cascodes (a wide-swing cascode). The output copy is identical and drives REP. VMID comes from two equal res_high_po halves (1 x 150 um, about 49 kohm each), which draw 18.5 uA at tt.

| Corner | I(REP)/I(IREF) at REP = VMID | REP upper edge (1% drop) | VMID | IREF pin |
|---|---|---|---|---|
| tt | 1.0006 | 1.314 V | 0.900 V | 0.68 V |
| ss_hot | 1.0005 | 1.194 V | 0.855 V | 0.54 V |
| ss_cold | 0.9997 | 1.263 V | 0.855 V | 0.42 V |
| ff_cold | 1.0011 | 1.425 V | 0.945 V | 0.83 V |

Run: plain ngspice DC sweep of REP on the netlisted trim_sense with 250 uA sunk from IREF. The lower edge of the window belongs to the replica (X plus the saturation voltage of MRC), so it is checked with lna_core.

### Results

The corners are those of the specification, with resistors and capacitors skewed as listed there. The kit's .lib sections pair ss and ff with nominal resistors, so for ss_hot, ss_cold and ff_cold the runs include the kit's own parameter files directly (parameters_fet_ss with parameters_res_high and parameters_cap_high, and parameters_fet_ff with the low ones). In every run NB is loaded by one M1 unit (nfet_01v8, 20/0.3 um) as a diode, standing in for lna_core.

I(NB) in uA against the code, with 251.2 uA as the ideal at code 32:

| Corner | code 0 | code 32 | code 32, HALF on | code 63 | error at code 32 | code for 250 uA |
|---|---|---|---|---|---|---|
| tt | 175.6 | 251.9 | 253.2 | 325.8 | +0.3% | 30.7 |
| ss_hot | 150.9 | 216.4 | 217.5 | 279.9 | -13.8% | 47.9 |
| ss_cold | 151.6 | 217.6 | 218.6 | 281.4 | -13.4% | 47.3 |
| ff_cold | 208.8 | 299.6 | 301.1 | 387.5 | +19.3% | 14.0 |

Run: plain ngspice operating points of bias_ref and trim_dac (netlisted from xschem) at each corner, code set by sources.

The crossings, from the same deck:

| Crossing | code 0 | code 32 | code 63 | error at code 32 | code for 250 uA |
|---|---|---|---|---|---|
| ss, low R, 1.71 V, 85 C | 218.8 | 313.9 | 406.0 | +25.0% | 10.0 |
| ss, low R, 1.71 V, -20 C | 214.4 | 307.7 | 398.0 | +22.5% | 11.7 |
| ff, high R, 1.89 V, -20 C | 148.1 | 212.5 | 274.9 | -15.4% | 50.1 |
| ff, high R, 1.71 V, 85 C | 144.9 | 204.8 | 262.9 | -18.5% | 55.6 |
| ff, nominal R, 1.71 V, 85 C | 170.1 | 240.8 | 309.6 | -4.1% | 35.6 |
| ff, low R, 1.71 V, 85 C | 208.1 | 295.4 | 380.1 | +17.6% | 14.8 |
| ss, nominal R, 1.71 V, 85 C | 177.9 | 255.3 | 330.1 | +1.6% | 29.3 |
| ss, nominal R, 1.71 V, -20 C | 177.0 | 254.0 | 328.6 | +1.1% | 29.8 |
| ff, nominal R, 1.89 V, -20 C | 172.5 | 247.5 | 320.2 | -1.5% | 32.6 |

Start-up from bench/startup.sp, with code 32, HALF off and VDD ramped from 0 V in 1 us and in 1 ms. Its settle_us is the worse of the two ramps.

| Corner | settle_us | I(NB) after both ramps |
|---|---|---|
| tt | 0 | 251.9 uA |
| ss_hot | 0.057 | 216.4 uA |
| ss_cold | 0.151 | 217.5 uA |
| ff_cold | 0 | 299.5 uA |

Run: plain ngspice run of bench/startup.sp at each corner, with the models, vdd and temperature added in a scratch copy. A settle time of 0 means that I(NB) was inside the 2% band before the ramp ended. On the 1 ms ramp I(NB) enters the 2% band at 0.92 to 0.94 ms, before the ramp ends, and it never overshoots by 2% on either ramp. With the plain ss and ff sections (nominal resistors) the figures are 0.056 us (ss, 85 C), 0.141 us (ss, -20 C) and 0 (ff, -20 C).

### Known misses

The untrimmed spread misses its aim of -12% to +16% at the corners (we get -13.8% to +19.3%) and of ±20% at the crossings (-18.5% to +25.0%). The cause is the resistor. The kit moves res_high_po by ±14% between its corners, and a VGS/R loop turns that into more than ±14% of current, because VGS of M1 itself grows with the current (the loop's sensitivity to R is about 1/(1 - dlnVGS/dlnI), or 1.33, here). With nominal resistors the device corners stay within ±1.6%, so the pairing of slow devices with high resistors works, but it cannot cancel a resistor error that large. We did not find a fix within a VGS/R reference on res_high_po. The DAC still reaches 250 uA everywhere, with the needed code between 10 and 56.


## Calibration logic and comparator

### SAR search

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

### From RTL to transistors

The netlist that ngspice simulates is made in two steps from the repository root:

```
TMPDIR=/tmp yosys -c flow/synth.tcl
python3 scripts/netlist_to_spice.py build/rtl/lna_cal.v build/rtl/lna_cal.spice
```

Yosys maps the RTL onto sky130_fd_sc_hd at tt_025C_1v80 and writes a flat gate netlist with no assign statements. Zero-drive cells, clock gates and the low-power cells are excluded. The script then writes one X line per cell, with the pins in the order of the kit's own .subckt and VPWR, VPB on VDD and VGND, VNB on VSS. It stops with an error on an unknown cell, an assign, a constant on a pin, an unconnected input or any line that it can't parse. An output that Yosys leaves unconnected (the LO pin of the tie cell) gets its own net. build/rtl/lna_cal.spice contains no cell netlists, so a deck must include the kit's sky130_fd_sc_hd.spice itself.

The synthesised netlist has 81 cells and 777.0 um2 of cell area (Yosys 0.69 stat, build/rtl/lna_cal.stat).

| Cells | Count |
|---|---|
| dfrtp_1 (counter, code, strobe, DONE, synchroniser) | 16 |
| dfstp_1 (CODE5, set during reset) | 1 |
| conb_1 (the synchroniser's constant 1) | 1 |
| clkbuf_4 on CLK, and the buf_1 that splits the CLK port from the buffer's input | 2 |
| combinational, drive 1 | 61 |

The whole-circuit and lna_cal benches no longer simulate this netlist. They run lna_cal as extracted from its routed layout (see Logic extracted from its routed layout); build/rtl/ still holds it, and the timing parameters that the lna_cal bench reads (build/rtl/lna_cal_timing.spice).

### Logic results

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

Note that the standard cells need a small time step. With a 1 ns maximum step and the default trtol, the first deck raised DONE at 5.95 us, 32 cycles early, with code 58 instead of 45, and method=gear did the same. The RTL and the finer runs agree. A 0.5 ns maximum step, or .option trtol=1 at 1 ns, gave the right result in that deck. The whole bench later showed a likely cause, a CLK edge slower than the flip-flops' clock-to-Q delay, and synthesis now buffers CLK (see the design failures). That deck was not rerun with the buffer.

### Comparator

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


## Design failures

Each entry is a failure met while building this cut, with its cause and the fix. Their figures are from schematic runs: single-bench `signoff sim` runs at tt, debug copies of the whole bench with more nodes saved (tt without mismatch, tt sample 2), and the plain pytest deck for the noise source.

| Failure | Cause | Fix |
|---|---|---|
| The trim search ended at code 63 at tt with the core at 3.7 mA. | MB was a plain diode with 0.7 V across it while M1 sat at 0.36 V. At L = 0.15 um the output conductance made each M1 unit run about 30 % below MB, which used up the DAC's range. | MB got its own cascode MBC (one M2 unit, gate on VCAS), so its drain sits near X. The search then ends at code 35 at tt. |
| The core settled 2 % low after the search, then 3 % high. | MR's drain sits above or below X with MRC's width (4 um gave XR 19 mV above X). | MRC set to 3.5 um, which puts the core at 4.0 mA after trim at tt. The spread over the corners is still open (finding 4). |
| A 100 ohm shunt at the input of a noiseless amplifier read an NF of 3.40 dB, where 3.01 dB is exact. | ngspice 45 reads a resistor's instance `temp` 27 degrees high in .noise: temp=16.85 gave 317 K at every circuit temperature. | The source resistor takes temp=-10.15, which gives 290.0 K at -20, 27 and 85 C. A pytest case (tests/test_noise.py) holds this. |
| `setplot noise1` failed in the noise bench. | The trim search's operating points renumber the plots. | `setplot previous` after `.noise`. |
| A port source could not serve the NF bench. | A `portnum` source carries its z0 at DC and in .noise, without noise. | The noise bench has its own plain source and 100 ohm resistor. |
| The start-up bench's upper 2 % crossing found nothing. | I(NB) never overshoots by 2 %, so that measure legitimately fails. | The bench lists it as may_fail. A failed lower crossing still fails the run. |
| The IREF node went to -1.1 V at the start of the whole bench. | The bench's 250 uA sink was on before VDD. | The sink ramps with VDD. |
| The tone's fit had too few points. | The time step grew to 140 ps during the tone. | A marker source on its own resistor adds breakpoints every 50 ps during the tone. |
| lna_cal on transistors missed DONE at tt and ran on to code 51 where the search had found 35, and in one mismatch sample at tt raised DONE after 75 cycles. | CLK reached the 17 flip-flops with the bench's 2 ns edge and no buffer. A flip-flop's Q moved 1.2 ns into the edge while CLK was still at 1.24 V of 1.8 V, so a flip-flop that switches later on the ramp (mismatch moves the points) could clock after its input had already changed. The RTL and the gate netlist in Icarus follow the intended sequence. | Synthesis puts a clock buffer (clkbuf_4) on CLK, so every flip-flop sees one sharp edge. The sample that had failed then calibrates in 81 cycles. The whole bench also keeps trtol=1, which had cleared the miss at tt before the buffer was in. |
| The strongarm's latch pulled REP down by 11 mV at every strobe. | The latch input pair's channel charge on a 100 kohm node. | A resistor-loaded preamp in front of the latch, 4 to 6 uA. |
| The strongarm decided 5 mV inputs wrongly at ff_cold and ss_cold with a 0.1 ns step. | The trapezoidal rule turns a regeneration faster than half a step into a sign flip. | 50 fF on the latch nodes, so decisions take about 1 ns and hold with a 5 ns step. |
| xschem exited with status 10 on lna_core. | Symbol pins declared inout against ipin in the schematic. | Pin directions made equal. |

## Open rows

The whole sign-off run of the first cut (`bash .ci/run` in a fresh clone, 2026-12-23) met every row that has a bench except S11 and the trim current. Both stay in signoff/pending with their best figures.

| Row | Worst figure | Where | What it needs |
|---|---|---|---|
| s11 | -5.89 dB (limit -7 dB), -6.89 dB at tt | ff_cold and tt, at 0.7 GHz | more input-network margin at the lower band edge (review row 17) |
| trim_current | 60.2 % (limit 5 %) | ff_cold, sample 6 | the ff_cold logic fault below, and MR's drain held at X (review row 15) |

At tt, ss_hot and ss_cold all 24 mismatch samples calibrate in 81 cycles and end within 4.4 % of 4.0 mA (worst 4.39 % at tt sample 2). At ff_cold the picture is different. Two samples calibrate in 81 cycles and end 10.2 and 14.3 % high, which is MR's drain against X as review row 15 predicted. In the other six the count went wrong, and DONE rose after 45 to 80 cycles. A debug copy of ff_cold sample 6, with the counter's nodes saved, shows the counter advancing on the falling CLK edge too. The LSB of the count rose while the buffered clock was still high, at the moment the raw CLK input crossed its threshold, so a flip-flop changed state without an edge at its own clock pin. The cause is not found yet, and the ff_cold row of cal_cycles (81 at worst) meets its limit only in number. This is listed as ff_cold_logic.

The fault does not need the analog blocks or mismatch. A scratch deck with lna_cal alone (build/rtl/lna_cal.spice with the kit's cells, combined library at ff, 1.89 V, -20 C, CLK through 50 ohm with 2 ns edges, trtol=1 and a 0.5 ns step, no mismatch) shows the count advancing once on the falling edge at 2.25 us, 0.25 us after the release, and on rising edges only after that. That deck is the place to start.

The rows of the model, the flow and the drawn core have no bench yet.


## Run times

Wall time of each run in that sign-off, with up to 8 ngspice runs side by side on 8 cores:

| Bench | Runs | Time a run |
|---|---|---|
| sparam | 4 | 4 s |
| noise | 4 | 3 to 4 s |
| startup | 4 | 46 to 53 s |
| whole, nominal | 4 | 16 to 18 min |
| whole, mismatch samples at tt | 8 | 14 to 15 min |
| whole, samples at ss_hot | 8 | 15 to 16 min |
| whole, samples at ss_cold | 8 | 21 to 23 min |
| whole, samples at ff_cold | 8 | 19 to 22 min |
| logic (Icarus) | 1 | under 1 s |

The sign-off took 89.6 minutes in all, against an aim of 30, and the whole bench is nearly all of it. One whole run at tt alone took about 11 minutes (`signoff sim signoff/lna.toml whole --corner tt --samples 0`). The cold corners take longest. Shortening the whole bench is open work. On a machine with 2 cores the same run would take far longer than CI's two hours.



## Second cut

The second cut adds rep_reg (holds XR at X through MRC's gate), the NB follower in trim_dac (MBC's drain ND sits one VGS above NB), the Rb bypass switch in rf_io, REP's precharge from its own divider in trim_sense, 18 unit source resistors of 120 ohm (30 mV at 250 uA) with a 72 pF stacked MIM bypass in lna_core, and 150 fF bond pads in every fixture. lna_cal drives BYPASS and PRECHARGE, waits 16 cycles and gives each bit a 4-cycle slot. lna_core is drawn by layout/lna_core.tcl (141.7 x 241.2 um) and passes DRC and LVS in `signoff run signoff/lna_core.toml`.

| Run | Result |
|---|---|
| `signoff sim signoff/lna.toml whole --corner tt --samples 0`, first cut | 10 min 43 s wall, 642 s CPU |
| same, second cut (2 ns maximum step, method=gear) | 285 s wall; DONE after 35 cycles, code 15, core 3.557 mA (11.1 % low), gain 15.20 dB, 7.90 mW |
| `signoff sim signoff/lna.toml cal_logic --corner ff_cold` | 42 cycles, code 45, six strobes, no miscount |
| `signoff sim signoff/lna.toml stability --corner tt` | worst phase margin 67.0 degrees (rep_reg with REP precharged) |
| `signoff sim signoff/lna.toml sparam --corner tt`, extracted core | S11 -5.61 dB, S21 8.87 dB, K 3.19, code 26 |
| `signoff run signoff/lna_core.toml` | DRC and LVS pass, core_s21 8.42 dB at ss_hot (extracted), layout fault caught by LVS |
| `python3 scripts/replica_mc.py --corners tt,ff_cold --samples 40`, 50 mV drop | sigma 1.78 % at tt, 1.90 % at ff_cold, none of 40 outside 5 % |

### Design failures of the second cut

| Failure | Cause | Fix |
|---|---|---|
| K fell below 1 near 0.1 to 0.25 GHz with a 30 to 100 pF bypass and 50 mV of degeneration. | The source resistors in parallel with the bypass look like a negative inductance of R squared C below the RC corner, which gives a negative input resistance. | 30 mV of drop (7.5 ohm for M1) and 72 pF, so R squared C stays below Ls. |
| S11 and S21 miss by about 1.5 dB once the 150 fF pads are in the fixture. | The pad at RFIN costs 2.6 dB of S11 at 1.4 GHz and the pad at LD 1 dB of S21. | Open. `make sweep` (grid of 648 points, four local searches at the four corners) found no point within -7 dB and 10 dB. |
| VCR would have to sit above VDD at ss with MRC at 2.5 um. | MRC at 100 uA/um with its body effect. | MRC widened to 20 um, VCR 1.31 to 1.41 V. |
| The whole circuit trims to code 15 at tt where the operating-point search gives 26 to 30. | The logic miscounted, not the analog side. The whole bench ran Gear with the default charge tolerance, which the lna_cal deck had already shown to flip flip-flops on a step across a CLK edge. | The whole bench takes the lna_cal deck's options (see Calibration timing and corners). |
| The whole circuit trimmed to code 3 at ff_cold, with no room below for mismatch. | The DAC's fixed part of 73.5 LSB left too little current for the fast corner. | The fixed part went to 68.5 LSB, which moves every code up by about five (see DAC range). |
| In 5 of 32 mismatch runs the logic on transistors raised DONE after 25 to 36 cycles instead of 33. | On the first step after a CLK breakpoint (144 ps, CLK at 0.13 V, the buffered clock still at 0 V) the wait flip-flop's slave latch flipped, and the step was accepted. | reltol = 1e-4 in the whole bench. chgtol = 1e-17 C at the default reltol kept that case but lost DONE at ff_cold in 2 of 36 runs (see Simulator tolerance and run time). |
| The model's gain was 3.8 to 5.9 dB high at 1.4 GHz. | A constant voltage gain has no band shape. | A tank of one resonator and one real pole, fitted to the core's S21 over the band (see Behavioural model). |
| The strongarm on REP decides a tenth of an LSB wrongly after a code step in up to 4 of 10 slots. | M1's gate follows NB through the 1 um Rb bypass switch, and rep_reg copies the lag from X onto XR. | Open. A 10 um switch halves it but costs the NB follower's phase margin and S11, so it is listed in signoff/pending. |
| `make mismatch` gave a replica sigma of 1.95 % at tt, against 2.8 to 3.1 % inside the circuit. | The script ran bare ngspice, while signoff and the kit's start-up file run ngbehavior=hsa, which bins M1 and MR by finger width and changes the random stream. | The script writes the kit's start-up file into each run folder. In the same mode the two agree within 0.02 percentage points over 120 samples. |
| 3 of 32 mismatch samples trimmed outside 5 % (up to 9.6 %). | MR's single source resistor unit carried about 1.5 % of the replica's spread through its own mismatch. | RSR as 4 x 4 units: sigma 1.65 to 1.95 % over 200 samples a corner, all 32 sign-off samples within 5 %. |
| The whole bench read the gain 0.13 dB low with 50 ps time marks. | Gear damps the 1.05 GHz tone in the output network when steps reach 27 ps. | Time marks every 25 ps (0.04 dB low against a 6.6 ps reference). |
| The logic on transistors needed reltol = 1e-4 to count right, which doubled the whole run. | The kit's SPICE view of the cells has no junction or wire capacitance, so inner nodes of a flip-flop hold almost no charge and the truncation test does not see a latch flip on them. | The benches run lna_cal extracted from its routed layout, at the default reltol with chgtol = 1e-16 C (see Logic extracted from its routed layout). |
| Eleven ports of the routed lna_cal extracted open. | The flow puts each pin label at the middle of its pin shape, which reaches the die's edge beyond the drawn wire, and the extraction reads labels on drawn metal only. | layout/lna_cal_gds.py moves each label onto the drawn metal of its pin. The fault tests/faults/cal_labels_on_pins.patch keeps them where they were. |
| In one whole run (tt sample 4) cal_cycles read -5.3. | While VDD ramps with RST_N held low, DONE follows VDD until the reset takes hold near 1 V; over the 36 whole runs of the 36068c9 sign-off the routed logic let it peak at 0.50 to 1.04 V (0.41 to 0.57 V on the kit's SPICE view in the 16f8fa1 sign-off), and that run crossed VDD/2 at 0.28 us, so the bench took it for DONE. | The bench takes the first rise of DONE after the release. The datasheet gives DONE as valid once VDD is up. |
| The first CI run with the routed lna_cal would have failed its planted label fault. | The fault sat in signoff/lna.toml, whose kind (models) runs no DRC or LVS, so nothing could catch it there. | lna_cal's DRC, LVS and fault moved to signoff/lna_core.toml beside lna_core's; that run was stopped and the next one caught the fault. |
| The routed lna_cal failed Magic's licon.8a rule 24 times. | All 24 marks lie in the kit's clkdlybuf4s15_1, which the flow's hold repair chose. | flow/config.mk keeps the clkdlybuf4s15 cells out; the repair takes clkdlybuf4s25_1. |

## Calibration timing and corners

### The whole bench

The whole circuit of the second cut ended at code 15 at tt, and in the first clean-clone CI run of that cut DONE never rose at ss_hot nor in 26 of the 32 mismatch samples. A debug copy of the whole bench at ss_hot showed the code still at 32 at the end of the run. The cause was the bench, not the circuit: the lna_cal deck (bench/cal_logic.sp) runs Gear with a charge tolerance of 1e-16 C because a step across the start of a CLK edge could otherwise flip a flip-flop with no edge at its clock, and the whole bench had Gear with the default tolerance. With the same options (chgtol=1e-16 and KLU) the whole bench trims at every corner. A tolerance of 1e-15 C gave the same whole-circuit result at tt but 240 miscounts in the lna_cal deck at ff_cold, so 1e-16 stays in both.

The calibration was then shortened. The bias wait is 8 cycles, since the start-up bench puts the bias within 2 % 0.254 us after the ramp at ss_cold, its slowest corner, and 0.8 us is three times that. Each bit keeps its 4-cycle slot (precharge, two cycles of integration, strobe). With the release at 1.3 us, DONE rises 33 cycles later at 4.6 us. The core current has settled to 0.01 % 0.2 us after DONE (3.9896 mA at 4.8 us and 3.9893 mA at 5.2 us at tt), so it is averaged over 5.1 to 5.2 us, and the tone runs from 5.25 to 5.27 us. The largest step is 10 ns. Runs with 2, 5 and 10 ns gave the same code, core current and gain at tt (code 26, 3.9894 mA, 15.451 dB).

The reference runs below used a step ten times finer (1 ns) on the same deck. Both were made before the DAC change below, which moves the codes.

| Run | Corner | Code | Core current | Gain at 1.05 GHz |
|---|---|---|---|---|
| `signoff sim signoff/lna.toml whole --corner ff_cold --samples 0`, 10 ns step | ff_cold | 3 | 3.9938 mA | 15.534 dB |
| same deck with a 1 ns step | ff_cold | 3 | 3.9937 mA | 15.534 dB |
| `signoff sim signoff/lna.toml whole --corner ss_cold --samples 0`, 10 ns step | ss_cold | 45 | 3.9747 mA | 16.285 dB |
| same deck with a 1 ns step | ss_cold | 45 | 3.9747 mA | 16.285 dB |

The 1 ns runs differ by less than 0.003 % in current and 0.001 dB in gain. Without mismatch the whole circuit ended within 0.27 % of 4.0 mA at tt (code 26), 0.21 % at ss_hot (code 45, with the old 16-cycle wait), 0.63 % at ss_cold and 0.15 % at ff_cold.

Wall time of one whole run at tt, `signoff sim signoff/lna.toml whole --corner tt --samples 0`:

| Cut | Wall time | Machine load |
|---|---|---|
| first cut | 10 min 43 s | alone |
| second cut, default charge tolerance (miscounting) | 285 s | alone |
| this cut, chgtol=1e-16, 16-cycle wait, 2 ns step | 589 s CPU, 9 min 52 s wall | with about eight other runs |
| this cut, 8-cycle wait, 10 ns step | 3 min 55 s wall | with about eight other runs |
| reltol = 1e-4 (commit e3355dd) | more than 13 min 41 s (stopped there) | with two or three other runs |
| chgtol = 1e-17 C at the default reltol, shorter run, DAC multipliers (46ce178, miscounts at ff_cold) | 6 min 13 s | with one or two other runs |
| reltol = 1e-4, shorter run, DAC multipliers, 25 ps marks (8b7d2e8) | 8 min 58 s | alone |
| lna_cal extracted from its routed layout, default reltol with chgtol = 1e-16 C, 120 dummy fingers in lna_core | 8 min 18 s | alone |

The tighter tolerance costs about a fifth of the run time (589 s against 484 s of CPU with 1e-15 C, side by side), and the time is spent around the clock edges, where the cells switch. The step limit barely matters.

The aim of a third of the first cut's time (214 s) is not met: the bench takes 498 s alone, 78 % of the first cut's, whose deck ran the kit's SPICE view of the logic at the default tolerances, under which the logic miscounts. Three attempts are recorded: chgtol = 1e-17 C at the default reltol (fast, but DONE never rose in 2 of 36 runs), the shorter run with the DAC's multipliers and the 25 ps marks (538 s, at reltol = 1e-4), and the logic extracted from its routed layout at the default reltol with fewer dummies (498 s; see Logic extracted from its routed layout). Most of the time is device evaluation: the routed logic has 1277 transistors and 4433 wire capacitors, and the charge tolerance of 1e-16 C that it keeps took 520 s against 379 s for 1e-15 C in one pair of runs side by side, a setting that has one run behind it.

### Simulator tolerance and run time

With reltol = 1e-4 one whole run at tt took more than 13 minutes on a lightly loaded machine, which put CI at 80 minutes. We looked again at the miscount that reltol had hidden. A copy of the tt sample 1 deck, cut at 1.6 us and with the wait flip-flop's inner nodes saved, reproduces it at reltol = 1e-3: the last CLK breakpoint before the miscount is at 1.5 us, and the first step after it is 144 ps long. In that one step the flip-flop's slave latch (a_1032_413 from 1.80 to 0.46 V, a_1182_261 from 0 to 1.56 V) flips and Q falls, while CLK has only reached 0.13 V and the buffered clock is still at 0 V. Newton settled on the flipped state and the step was accepted, so its estimated truncation error passed the test at chgtol = 1e-16 C. With chgtol = 1e-17 C the same deck keeps the latch and costs 76 s against 48 s at 1e-16 C and 113 s at reltol = 1e-4. trtol = 1 also kept it, at 102 s.

chgtol = 1e-17 C alone was not enough. In `signoff run signoff/lna.toml --release` of commit 46ce178, which had it at the default reltol, DONE never rose at ff_cold in samples 2 and 8. A copy of sample 8 with the counter and the trial register saved shows count_1 falling 0.1 ns after the start of the raw CLK edges at 1.2 and 2.3 us, while the buffered clock is still at 0 V, so the wait and the first slot run long, and the trial register is then empty. The same copy with time marks from 10 ps to 2.56 ns after every CLK edge, which shorten the steps there, and with chgtol = 1e-16 C miscounted at more edges. With trtol = 1 (381 s for the first 2.6 us), with reltol = 1e-4 and chgtol = 1e-17 C (454 s) and with reltol = 1e-4 and chgtol = 1e-16 C (307 s, fewer runs beside it) it counted right. The whole bench therefore keeps reltol = 1e-4 with chgtol = 1e-16 C, the setting that counted 33 cycles in all 36 runs of the f2d187f sign-off, and the lna_cal deck keeps its own options. Why a latch flips on these steps at all was not found.

For the step, two runs of the whole bench at ff_cold and ss_cold with a 1 ns largest step (commit 46ce178, chgtol = 1e-17 C at the default reltol, before MR's resistor changed) are compared with the 10 ns step of the 8b7d2e8 sign-off run at reltol = 1e-4, without mismatch:

| Corner | Code, 1 ns / 10 ns | Core current, 1 ns / 10 ns | gain_db, 1 ns / 10 ns |
|---|---|---|---|
| ff_cold | 8 / 8 | 3.99192 / 3.99193 mA | 15.495 / 15.487 |
| ss_cold | 50 / 50 | 3.99139 / 3.99136 mA | 16.249 / 16.242 |

The currents agree within 0.001 % and the gains within 0.01 dB.

The run was then shortened around the calibration. VDD and IREF ramp in 0.5 us, the clock starts at 0.7 us, RST_N is released with the CLK edge at 0.8 us, and the clock stops after the edge that opens the bypass (36 pulses). DONE rises at 4.1 us, the core current is averaged over 4.4 to 4.5 us (0.2 us after the bypass opens), and the tone runs from 4.55 to 4.57 us. The DAC's unit transistors are now one instance a bit with mult (68 for the fixed part), which the kit's mismatch model scales by 1/sqrt(mult), so each bit's current keeps the spread of its units.

ngspice's own accounting of one tt run (`rusage all`, with chgtol = 1e-17 C at the default reltol) shows where the time goes: 72 % is device evaluation, about 2000 transistors at every Newton iteration. The drawn core alone has 493, of which 300 are the dummy fingers with all four terminals on VSS; a copy of the 1.6 us deck without them ran 27 % faster, and the DAC's multipliers saved 17 %. Of the accepted time points, 47 % lie within 2 ns of a clock edge. The old time marks (20 ps edges every 50 ps) put a third of all points into the 22 ns of the tone, because ngspice starts each interval between breakpoints with a tenth of the interval. A repeated triangle (PWL with r=0) puts breakpoints every 25 ps with nothing between. The mark spacing sets the gain through Gear's damping of the tone in the output network:

| Time marks | Largest step in the tone | Points in the last 70 ns | gain_db at tt |
|---|---|---|---|
| 20 ps edges every 50 ps (old) | 10 ps | 6169 | 15.449 |
| triangle, 50 ps | 27 ps | 1940 | 15.321 |
| triangle, 25 ps (now) | 13 ps | 3863 | 15.407 |
| triangle, 12.5 ps | 6.6 ps | 7720 | 15.447 |

All four runs (chgtol = 1e-17 C, default reltol) kept code 31 and 3.9867 mA. The 25 ps marks read 0.04 dB below the finest, well inside the 0.1 dB that the step proof allows.

### Logic extracted from its routed layout

The kit's SPICE view of sky130_fd_sc_hd gives each transistor its width and length and nothing else: no drain and source areas, so no junction capacitance, and no wire. A node between two stacked transistors of a flip-flop then has almost no capacitance (in one run a_1270_413 of a dfrtp_1 sat at 2.33 V, above the supply, between steps). The latch flips of the sections above all happened on steps where the truncation test, which reads charges, saw nothing on such nodes. The cause was looked for on copies of the failing decks (ff_cold sample 8 cut at 2.6 us, ff_cold sample 2 at 3.45 us and tt sample 1 of the older deck at 1.6 us), at default reltol unless given:

| Change to the deck (kit's SPICE view unless given) | Counted right |
|---|---|
| chgtol 1e-17 or 1e-16 C (the failing settings) | no |
| transient iteration limit 50, abstol 1e-15, vntol 1e-8, gmin 1e-10, reltol 3e-4, or the Sparse solver at 1e-16 C | yes in the one deck, at 1.2 to 1.6 times the time; the same settings with another chgtol or pivot tolerance failed at the same edge |
| reltol 1e-4 with trtol 70, the trapezoidal rule, Gear of order 1, KLU's pivot tolerance 0.5, or the Sparse solver at 1e-17 C | no |
| device bypass on | yes, with 30 % more iterations |
| a clock of 0.1 ns edges in place of 2 ns (reltol 1e-4) | yes, with the same number of points: the edge's rate does not set the cost |
| a smooth clock with no breakpoints (tanh of a sine) | no, at many edges and even at reltol 1e-4 or a 1 ns step limit: single steps of up to 4 ns crossed a whole clock edge |
| drain and source areas estimated for every cell transistor (0.29 um of diffusion) | yes in all three decks, at chgtol 1e-17 and 1e-16 C |
| the 32 kit cells extracted by Magic from the kit's layout, each matched by netgen to the kit's SPICE view | 7 of 7 whole runs (copies of the 16f8fa1 sign-off's decks for tt, ff_cold, ss_cold, ss_hot, ff_cold samples 2 and 8 and tt sample 1), same codes as that sign-off, gain within 0.005 dB, 351 to 395 s each with seven side by side |

So the flips come from the cell view, not from the logic or the bench. The sign-off tool supplies the kit's SPICE view for kit cells in a deck and drops a deck's own copies, so the extracted cells can only enter as a drawn cell of the project: lna_cal as the stock flow routes it (build/cal/lna_cal.gds, made by `make cal`), with the routed netlist (build/cal/lna_cal.spice, from the flow's 6_final.v in the port order of the synthesised one). signoff/lna_core.toml checks it for DRC and LVS beside lna_core, signoff/lna.toml extracts it with its capacitance, and the whole and lna_cal benches run that extraction: 1277 transistors (hold repair and the clock tree included) and 4433 capacitors, 834.8 fF of wiring. layout/lna_cal_gds.py names each label as scripts/netlist_to_spice.py names the port (code[5] becomes CODE5) and moves each label from the flow's pin shape, which reaches the die's edge beyond the drawn wire, onto the drawn metal; with the labels where the flow puts them, eleven of its ports extracted open. The kit's clkdlybuf4s15 cells, which the flow's hold repair chose, break Magic's licon.8a rule twice each (24 marks, all in the 12 hold buffers), so flow/config.mk keeps them out and the repair takes clkdlybuf4s25 instead (hold slack 0.095 ns, setup 19.907 ns, 99 cells).

Run of the whole bench at tt with the extracted routed logic at chgtol 1e-16 C and the default reltol (`signoff sim signoff/lna.toml whole --corner tt`, nine runs side by side): all nine counted 33 cycles, trim_current worst 4.66 % (sample 5), trim code 31 and gain 15.398 dB without mismatch, the same as the 16f8fa1 sign-off. Copies of tt sample 1 of that run, four side by side:

| Deck | Time | Cycles |
|---|---|---|
| extracted routed logic, chgtol 1e-16 C (the bench) | 520 s | 33 |
| same without the 4433 wire capacitors | 416 s | 33 |
| chgtol 1e-15 C | 379 s | 33 |
| chgtol 1e-14 C (the default) | 275 s | 32, a miscount |

The bench keeps 1e-16 C, which counted right in every run so far; 1e-15 C has one run behind it.

The 300 dummy fingers of lna_core, all four terminals on VSS, cost 23 % of a whole run (620.7 s with them and 478.1 s without, copies of the tt deck of a `signoff sim signoff/lna.toml whole --corner tt --samples 0` run of 8b7d2e8, side by side with other runs). Each dummy slot of the matrix now holds two fingers at each of its sides, where a unit's outer fingers would be, so that every unit's edge finger still sees the same neighbours; the middle of the slot is empty. That leaves 120 dummy fingers, and DRC, LVS and extraction of lna_core pass (`signoff run signoff/lna_core.toml --only drc,lvs,pex`).

In the clean-clone sign-off of commit 36068c9 (51 min 3 s, both configurations SIGNOFF OPEN) the extracted logic counted 33 cycles in all 36 whole runs, the lna_cal bench at ff_cold gave 0 miscounts, lna_cal passed DRC and LVS beside lna_core, and its planted fault was caught. The RF rows moved by at most 0.01 dB with the new dummies (s21 at ss_hot 8.28 dB against 8.27, nf_corners 4.19 dB). One whole run at tt alone (`signoff sim signoff/lna.toml whole --corner tt --samples 0`, this configuration) took 8 min 18 s.

### DAC range

With the DAC's fixed part at 73.5 LSB the whole circuit trimmed to code 3 at ff_cold, which leaves almost no room below for mismatch. Five units came out of the fixed part (68.5 LSB), which moves every code up by about five. The small-signal benches' own search then gives:

| Corner | Code | Run |
|---|---|---|
| tt | 31 | `signoff sim signoff/lna.toml sparam --corner tt,ss_hot,ss_cold,ff_cold --samples 0` |
| ss_hot | 50 | same |
| ss_cold | 50 | same |
| ff_cold | 8 | same |
| ff, 1.71 V, 85 C, low R and C | 12 | crossing run below |
| ss, 1.71 V, -20 C, low R and C | 15 | same |
| ff, 1.89 V, -20 C, high R and C | 40 | same |

Every code lies within 4 to 59, with the extremes near the middle of the range's two halves.

### Crossings

Each block's shortest bench ran once at three crossings of the ranges, with a scratch configuration that adds these corners to signoff/lna.toml (`signoff sim CONFIG BENCH --corner C --samples 0`). The core is extracted in sparam and noise, and the DAC still had its 73.5 LSB fixed part.

| Figure | ff, 1.71 V, 85 C, low | ss, 1.71 V, -20 C, low | ff, 1.89 V, -20 C, high | tt | ss_hot |
|---|---|---|---|---|---|
| trim code | 7 | 10 | 35 | 26 | 45 |
| S11 worst in band (dB) | -5.37 | -5.79 | -5.45 | -5.61 | -5.80 |
| S21 worst in band (dB) | 6.37 | 7.83 | 9.44 | 8.87 | 8.29 |
| S21 at 1.05 GHz (dB) | 13.14 | 15.82 | 15.98 | 15.47 | 15.35 |
| K minimum | 2.74 | 3.36 | 2.20 | 3.19 | 3.52 |
| Delta maximum | 0.994 | 0.992 | 0.998 | 0.995 | 0.998 |
| NF worst in band (dB) | 4.02 | 2.86 | 2.64 | 3.34 | 4.19 |
| start-up settling (us) | 0 | 0.243 | 0 | | |
| worst phase margin (deg) | 73.7 | 65.2 | 74.6 | 67.0 | 64.8 |
| lna_cal alone: cycles, code, miscounts | 42, 45, 0 | 42, 45, 0 | 42, 45, 0 | | |

Operating points after the trim (scratch copies of the sparam deck that stop after the search):

| Corner | X | abs(X - XR) | Core | REP, VMID | VCR |
|---|---|---|---|---|---|
| tt | 0.500 V | 0.08 mV | 3.99 mA | 1.22, 0.90 V | 1.35 V |
| ss_hot | 0.439 V | 0.14 mV | 3.99 mA | 1.05, 0.85 V | 1.31 V |
| ff, 1.71 V, 85 C, low | 0.507 V | 0.38 mV | 4.00 mA | 1.08, 0.85 V | 1.30 V |
| ss, -20 C, low | 0.470 V | 0.11 mV | 3.99 mA | 1.13, 0.85 V | 1.38 V |
| ff, -20 C, high | 0.506 V | 1.54 mV | 4.02 mA | 0.51, 0.94 V | 1.83 V |

Every block works at every crossing. S11 and S21 miss there as at the corners, for the bond pads. The noise figure is worst when hot (4.02 dB at the fast hot crossing and 4.19 dB at ss_hot, both at 1.4 GHz), which is why nf_corners stands in signoff/pending. The fast hot crossing loses about 2.3 dB of mid-band gain against the other corners while its core still trims to 4.00 mA; its cause is not found yet. At the fast high-capacitance crossing REP sits below VMID after HALF comes on, so rep_reg rails (VCR at 1.83 V) and XR drifts 1.5 mV from X. That costs the final current about 0.5 %, and the search decided before HALF came on.

### Replica mismatch at the four corners

`make mismatch` (scripts/replica_mc.py), 200 fixed-seed samples at each corner of I(M1)/(16 I(MR)) with REP at VMID, XR held at X and the 30 mV source degeneration in place, 197 s of CPU time:

| Corner | Mean ratio | Sigma (%) | Min | Max | Outside 5 % |
|---|---|---|---|---|---|
| tt | 1.0018 | 1.95 | 0.9485 | 1.0453 | 1 of 200 |
| ss_hot | 1.0016 | 1.95 | 0.9447 | 1.0451 | 1 of 200 |
| ss_cold | 1.0019 | 2.11 | 0.9422 | 1.0489 | 2 of 200 |
| ff_cold | 1.0021 | 2.10 | 0.9451 | 1.0493 | 2 of 200 |

The degeneration brought sigma from 2.3 % to about 2 %, but the share outside 5 % is 0.5 to 1 %, not well under 1 %. Two more terms add to it in the whole circuit: half an LSB of quantisation (about 0.6 %) and rep_reg's offset (sigma about 3.3 mV, which by the drain-voltage slope of 1.1 to 1.6 % per 10 mV, divided by 1.36 for the degeneration, moves MR by about 0.3 to 0.4 %; an estimate, not a run). A larger drop would cut sigma further, but above 30 mV the bypass network gives K below 1 under the band (section Second cut).

### Replica mismatch with the kit's start-up file

The four-corner table above came from bare ngspice. signoff, like the kit's own start-up file, runs with `set ngbehavior=hsa`, and in that mode a device with several fingers takes its model bin from the finger width (5 um for M1 and MR) rather than the total width, which moves the threshold by about 0.1 V and changes the random stream after the first draw. `make mismatch` now writes the kit's start-up file into each run folder. With it the ratio's sigma at tt is 2.30 % over 200 seeds and 2.17 % over 1000 seeds (2.01 % bare), and the same seed gives the same lna_core draws as signoff's sample of that number. The RF sweep's tables were made without the start-up file and were not rerun; at the chosen point at tt it moves S11 from -5.74 to -6.01 dB and the lower S21 from 8.67 to 8.93 dB.

With both decks in the same mode, the static trim inside lna_amp (a scratch bench with the small-signal fixture and bench/trim.inc, 120 samples at tt on the schematic) gives 2.49 % and the `make mismatch` deck 2.47 %, with a correlation of 0.995 sample by sample. So the other blocks add almost nothing. The 2.8 to 3.1 % of the 24-sample run is a wide draw: in the 1000-seed run of the `make mismatch` deck, seeds 1 to 24 are the widest of 41 blocks of 24 seeds (1.45 to 3.05 %). Making device groups mismatch-free one at a time (a per-instance factor on the kit's mismatch term, in a scratch copy of the model files) leaves two terms: the threshold mismatch of M1 and MR (about 1.8 %) and MR's single source resistor RSR (about 1.5 %). RSR is one res_generic_po unit of 2 x 4.77 um, and its own mismatch of about 4 % moves its 30 mV drop by about 1.2 mV. Making bias_ref, rep_reg, trim_dac, trim_sense, rf_io or M2 mismatch-free changed the sigma by 0.02 percentage points or less, although X moves with a sigma of 32 mV from sample to sample.

RSR is now four in series by four in parallel of the same unit: the same resistance with sixteen times the area, drawn as a second row of 16 units 10 um north of the other 17 with the same pitch, orientation and end dummies. The cell grew from 141.7 x 241.2 um to 141.7 x 251.2 um, and it passes DRC and LVS in `signoff run signoff/lna_core.toml`. `make mismatch`, 200 fixed seeds at each corner with the kit's start-up file:

| Corner | Sigma, one RSR unit (%) | Outside 5 % | Sigma, RSR as 4 x 4 (%) | Outside 5 % |
|---|---|---|---|---|
| tt | 2.30 | 6 of 200 | 1.79 | 1 of 200 |
| ss_hot | 2.26 | 5 of 200 | 1.65 | 0 of 200 |
| ss_cold | 2.51 | 9 of 200 | 1.89 | 1 of 200 |
| ff_cold | 2.41 | 8 of 200 | 1.95 | 3 of 200 |

Over 1000 seeds at tt the sigma went from 2.17 to 1.72 % (23 to 4 outside 5 %), and the static trim inside lna_amp over 120 samples from 2.49 to 1.88 % for the ratio and from 2.54 to 1.92 % for the trimmed current (6 to 1 outside 5 %). The operating point at the four corners, and the sparam, noise and stability figures on the schematic, did not change in any printed digit; on the extracted core at tt S11 moved from -5.61 to -5.62 dB and S21 stayed at 8.87 dB. The share outside 5 % is still 1.5 % at ff_cold, above the aim of well under 1 %.

### Gate resistance

The explicit gate resistor of M1's fingers (4.3 ohm for the 160 fingers of 5 um) costs 0.09 dB of the band's worst noise figure at tt (3.34 against 3.24 dB with it shorted) and 0.13 dB at 1.05 GHz, and 0.10 dB at ss_hot (4.19 against 4.09 dB). Run: `signoff sim signoff/lna.toml noise` at tt and ss_hot on a copy with the resistor set to 1 mohm.

## Behavioural model

model/lna.va is a two-port: a series R-L-C at each port fitted to S11 and S22 over 0.7 to 1.4 GHz, a current av·v + a3·v³ into a 1 ohm tank (a parallel resonator followed by one real pole) whose voltage drives the output source behind the output impedance, and a voltage and a current noise source at the input with a real correlation. The tank's centre, Q and pole are fitted by least squares to the core's S21 over the band, and av then makes |S21| exact at 1.05 GHz. Over 0.7 to 1.4 GHz the model's S21 stays within 0.042, 0.063, 0.062 and 0.046 dB of the extracted core's at tt, ss_hot, ss_cold and ff_cold; with a constant gain it had been 3.8 to 5.9 dB high at 1.4 GHz. At ss_hot and ss_cold the fitted pole sits at or below the resonance, so it is a fitted shape, not a physical element. meas/model.py, the model bench, runs the extracted core's S-parameters and noise at the corner, fits the model, compiles it with OpenVAF and simulates it in ngspice.

The noise is fitted from the extracted core's noise figure at 1.05 GHz with 50, 200 and 400 ohm sources, and the model is compared with the core at 100 ohm. For a real source resistance both noise figures have the form a/Rs + b + c·Rs, so three points fix the curve, and the 100 ohm comparison shows that the compiled model and ngspice's noise of OSDI sources reproduce it (error about 1e-6 dB). A two-line Verilog-A resistor with white_noise gave exactly the hand figure in .noise, so ngspice 45 does support noise in compiled models. Because the correlation is real, a reactive source would see less noise in the model than in the core.

The third-order coefficient comes from a 40 ns single-tone run (42 periods) on the schematic core at -36 and -30 dBm. The third harmonic grows 2.1 to 2.4 dB per dB of tone there, not exactly 2, so a3 is taken at the level with the larger cubic ratio, which is the higher level here and gives the lower IIP3. The model bench's two-tone run then gives IIP3 at 1.05 GHz.

| Corner | Core NF at 1.05 GHz | nf_error_db | iip3_dbm | Wall time |
|---|---|---|---|---|
| tt | 1.761 dB | 1.0e-6 | 1.97 | 63 s |
| ss_hot | 2.226 dB | 9.1e-7 | -1.73 | 65 s |
| ss_cold | 1.495 dB | 1.1e-6 | -1.75 | 72 s |
| ff_cold | 1.383 dB | 1.1e-6 | 0.70 | 77 s |

Runs: `signoff sim` of the model bench at each corner. The ss_hot, ss_cold and ff_cold rows come from an earlier fit at 50, 100 and 200 ohm, in which the 100 ohm point was inside the fit and so not a prediction. Only the tt row was rerun with the 50, 200 and 400 ohm fit, and it gave the same figures. Because three points fix the curve either way, the model's noise figure at 100 ohm only shows that the compiled model and ngspice reproduce the fitted curve, and it cannot show a poor fit.

## Calibration logic in the stock flow

flow/run_flow.sh runs OpenROAD-flow-scripts on lna_cal (sky130hd, read through slang) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, then times the routed design again with flow/lna_cal.sdc at both corners with a 5 % derate. The clock is the 10 MHz calibration clock. RST_N reaches only the reset synchroniser, so its path is bounded at 20 ns for recovery and has no removal check.

| Figure | Value |
|---|---|
| route violations | 0 |
| worst setup slack | 19.997 ns (the RST_N bound at the fast corner; 67.0 ns on the clocked path from CMP) |
| worst hold slack | 0.096 ns (code[3]'s feedback at the fast corner) |
| routed cells, taps and fillers left out | 98 cells, 1221 um2 (23 flip-flops, 50 gates, 19 repair buffers, 3 clock buffers, 3 inverters) |

Those figures are from the flow before the clkdlybuf4s15 cells were kept out (see Logic extracted from its routed layout). With them kept out, `make cal` gives 0 route violations, a worst setup slack of 19.907 ns, a worst hold slack of 0.095 ns and 99 cells of 1162.36 um2, of which 12 clkdlybuf4s25_1 and 6 dlygate4sd3_1 are the hold repair. Two runs of the flow on the same inputs wrote the same 6_final.v and 6_final.def.
| stock flow's synthesis | 76 cells, 996 um2 |
| the project's own synthesis, the transistor-level netlist until the routed layout took its place (build/rtl/synth.log) | 77 cells, 917 um2 |
| wall time of `bash flow/run_flow.sh` | 68 to 81 s over five runs |

## Planted faults

| Fault | Patch | Caught by | Figures |
|---|---|---|---|
| MR's source strapped to S1 in the layout script | tests/faults/mr_source_on_s1.patch | LVS of lna_core | |
| rep_reg's Miller capacitor on VSS instead of the first stage's output | tests/faults/rep_reg_cc_on_vss.patch | stability row | phase margin 2.2 to 7.9 degrees over the four corners with the feedback in place (`signoff run signoff/lna.toml --only faults`) |
| Rb drawn with L = 5 instead of 50 um (about 5 kohm) | tests/faults/rb_short_length.patch | not caught since the shunt feedback, listed in signoff/pending | NF 2.34 dB at tt (2.23 without it) in a scratch copy of the noise deck. Before the feedback it gave 3.59 dB against 3.34 dB, and moved the model's NF at 1.05 GHz from 1.76 to 1.98 dB |
| M1's gate resistance divided among the 16 units instead of the 160 fingers (43 ohm in place of 4.3 ohm) | tests/faults/gate_resistance_per_unit.patch | nf_corners row | NF 4.30 dB at ss_hot (2.79 without it) and 3.60 dB at tt; the model's NF at 1.05 GHz moves from 2.24 to 3.73 dB at ss_hot and from 1.81 to 3.18 dB at tt, and its IIP3 at tt from -3.46 to -2.38 dBm (`signoff sim` of noise and model on a patched copy) |
| the SAR clears the next trial bit instead of the decided one | tests/faults/sar_clears_next_bit.patch | logic bench | 5238 failed checks, every search ends at code 63 |
| the routed lna_cal's pin labels left on the flow's pin shapes | tests/faults/cal_labels_on_pins.patch | LVS of lna_cal | 605 nets in the layout against 594, every signal port short of its buffer's transistors (the same layout in a scratch configuration that runs only LVS) |

Leaving rep_reg's Miller capacitor out entirely is not caught, because the loop still has 61 to 66 degrees with its unity gain near 160 MHz. The planted slip is the one that hangs the capacitor on ground. Runs: `signoff sim` of the named bench on a copy of the tree with the patch applied, at the corners given.

## Trim accuracy

### Whole sign-off run

The first clean-clone run of this cut (`bash .ci/run`, 44 min 53 s, with other design runs on the same 8 cores) ended SIGNOFF OPEN for both configurations. Without mismatch the whole circuit trims within 0.7 % at every corner. With the 32 fixed-seed mismatch samples:

| Corner | Trim error of samples 1 to 8 (%) | cal_cycles |
|---|---|---|
| tt | 7.54, 2.34, 1.25, 0.03, 3.58, 0.41, 4.31, 1.46 | 33, except 25 in sample 1 |
| ss_hot | 6.80, 2.23, 1.18, 0.29, 2.70, 0.57, 3.56, 0.79 | 33 |
| ss_cold | 9.58, 1.78, 1.81, 1.39, 2.96, 0.79, 3.07, 1.68 | 33 |
| ff_cold | 4.01, 3.30, 1.86, 0.44, 3.96, 1.71, 4.05, 1.48 | 35, 33, 33, 32, 33, 36, 33, 36 |

Sample 1 ends low at every corner. The same draw in a static trim on operating points (a scratch deck with the small-signal fixture and bench/trim.inc, run by `signoff sim` with 24 samples at tt) ends at -7.5 %, and there the replica ratio I(M1)/(16 I(MR)), measured with REP forced to VMID, accounts for -7.1 %. Over the 24 samples that ratio has a sigma of 2.8 % on the extracted core and 3.1 % on the schematic, while the IREF mirror adds 0.3 % and rep_reg's offset (sigma 4.2 mV on XR - X) about 0.8 %. `make mismatch` gives 1.95 % for the same ratio. Its deck holds NB, VCAS and VCR with bench sources and searches them to 4 mA, and the cause of the difference is not found yet. The trim current row therefore stays in signoff/pending.

With MR's source resistor as 4 x 4 units and the whole bench at reltol = 1e-4, the clean-clone run of commit 8b7d2e8 (`bash .ci/run`, 52 min 0 s) trimmed every sample within 5 %. The resistor units draw their own mismatch, so every later device's draw changed and these samples are not the same dies as those above.

| Corner | Trim error of samples 1 to 8 (%) | cal_cycles |
|---|---|---|
| tt | 1.93, 1.60, 1.64, 0.39, 4.66, 0.92, 0.23, 1.79 | 33 |
| ss_hot | 0.60, 1.59, 1.54, 0.39, 3.70, 0.74, 0.30, 1.22 | 33 |
| ss_cold | 0.40, 2.01, 1.70, 0.64, 3.69, 1.13, 1.75, 0.47 | 33 |
| ff_cold | 2.34, 1.54, 1.15, 0.19, 4.77, 1.49, 0.31, 2.07 | 33 |

The codes stayed within 5 to 55. The row passes on these 32 fixed draws, while `make mismatch` puts 0 to 3 of 200 dies outside 5 % on the replica ratio alone, which is 0.5 % or less at tt, ss_hot and ss_cold and 1.5 % at ff_cold, against an aim of well under 1 %.

With lna_cal extracted from its routed layout, the whole bench at the default reltol and lna_core's dummy slots at two fingers a side, the clean-clone run of commit 36068c9 (`bash .ci/run` with an empty HOME, 51 min 3 s) again trimmed every sample within 5 %. The new dummy slots change the order of lna_core's extracted devices, so every device's draw changed again and these are other dies:

| Corner | Trim error of samples 1 to 8 (%) | cal_cycles |
|---|---|---|
| tt | 0.49, 2.23, 2.58, 2.20, 0.21, 0.69, 3.26, 1.72 | 33 |
| ss_hot | 0.79, 2.54, 3.07, 2.10, 0.62, 0.62, 3.23, 1.19 | 33 |
| ss_cold | 1.23, 2.57, 3.59, 3.54, 0.76, 0.35, 3.32, 2.21 | 33 |
| ff_cold | 0.33, 3.36, 2.03, 2.45, 0.53, 1.23, 3.28, 2.36 | 33 |

The codes stayed within 3 to 53.

### The logic with mismatch

In 5 of the 32 runs DONE rose after 25, 32, 35 or 36 cycles instead of 33. A debug copy of tt sample 1 (its own run.sp with more nodes saved and signoff's .spiceinit) shows the wait flip-flop falling from 1.8 V to 0 within 0.4 ns of the start of a raw CLK edge at 1.5 us, while the buffered clock was still at 0 V and RST_N's synchronised reset had long been released. The search then ran without its wait. The same deck without mismatch, and the lna_cal deck at every corner and crossing, count correctly. A rerun of the same deck with reltol = 1e-4 (against the default 1e-3) counted correctly, 33 cycles with the same code 17, so the flip is the simulator's tolerance and not the logic. The whole bench now runs with reltol = 1e-4, which made that rerun about 1.5 times as long. The clean-clone sign-off of the next commit (f2d187f), with reltol = 1e-4, counted 33 cycles in all 36 whole runs, and the trim errors moved by at most 0.04 percentage points, except tt sample 8 (from 1.46 to 0.99 %).

### Codes, Ls and the comparator

`make trim` (scripts/trim_runs.py) runs three decks of bench/sweep through `signoff sim`:

| Corner | Kept code | Nearest to 4.0 mA with the half-LSB unit on | LSB (%) | Final error (%) |
|---|---|---|---|---|
| tt | 35 | 35 | 0.928 | -0.308 |
| ss_hot | 54 | 54 | 0.797 | -0.059 |
| ss_cold | 55 | 55 | 0.788 | +0.046 |
| ff_cold | 12 | 12 | 1.209 | -0.172 |

The code sweep runs on the schematic core, which trims 4 to 5 codes higher than the extracted one (31, 50, 50 and 8). At every corner the search keeps the code nearest 4.0 mA, the current rises steadily with the code, and the half-LSB unit is worth 0.51 to 0.55 LSB.

Ls at Q = 15 drops 6 mV at DC. Against Q = 1000 it moves the trimmed current by -0.028, -0.023, -0.030 and +0.018 % at tt, ss_hot, ss_cold and ff_cold, with the same codes.

The strongarm with REP from its real mirror decides 0.1 LSB correctly after a settled slot and after a slot railed the same way. After a code step of 16 or a slot railed the other way it decides wrongly in 4 of 10 slots at ss_cold, 1 at ff_cold and 3 at tt. NB settles within about 50 ns of a code step, but M1's gate follows through the Rb bypass switch (1 um wide, with NB at 0.84 V on its source it is barely on at ss_cold) and Cin's 12.8 pF. X is then 10 to 20 mV off, rep_reg copies that onto XR, and MR's drain voltage outweighs 0.1 LSB. A 10 um switch halved the wrong decisions at ss_cold (2 of 10) but took the NB follower's phase margin with the bypass on from 92 to 55 degrees at ff_cold and cost S11 0.07 dB, so the 1 um switch stays and the case is listed.

### CI time

Wall time of each bench in that run, with 8 runs side by side and other design runs on the same cores:

| Bench | Runs | Time a run |
|---|---|---|
| whole, nominal | 4 | 369 to 395 s |
| whole, mismatch samples | 32 | 502 to 589 s |
| startup | 4 | 99 to 104 s |
| cal_logic (ff_cold) | 1 | 116 s |
| flow | 1 | 71 s |
| model | 4 | 50 to 59 s |
| stability | 4 | 21 to 30 s |
| sparam | 4 | 12 to 13 s |
| noise | 4 | 8 to 12 s |
| logic | 1 | under 1 s |

The spec check took 2627 s, the faults check 46 s and signoff/lna_core.toml about 30 s. A second clean-clone run (commit c67e5b9, with the machine otherwise idle) took 49 min 53 s in all, with 2834 s for the spec check and 70 s for the faults, and gave the same figures. With the tighter tolerance of the whole bench the clean-clone run of commit f2d187f took 79 min 31 s (4615 s for the spec check, 60 s for the faults), inside CI's limit of two hours but well above its aim of 30 minutes. The whole bench is nearly all of the time, and CI as a whole stays above its aim of 30 minutes.

The clean-clone run of f2d187f (79 min 31 s in all) timed from its run folders: startup 87 to 106 s a run, cal_logic 145 s, flow 67 s, the spec check 4615 s and the faults 60 s. The 36 whole runs went in five rounds of up to eight, about 12 to 15 minutes a round, and set nearly all of CI's time. The times of the other benches' single runs were not read from that run; the first run's table above holds them.

The clean-clone run of 8b7d2e8 (52 min 0 s in all, with the shorter whole bench, the DAC's multipliers and reltol = 1e-4) timed from its run folders: 9.5 minutes a whole run with eight side by side (tt sample 1 from 00:17:26 to 00:26:53) and 8.7 minutes for ff_cold without mismatch, the spec check 2988 s and the faults 53 s. It is still above the aim of 30 minutes, and the 36 whole runs set nearly all of it.

The clean-clone run of commit 16f8fa1 (`bash .ci/run` with an empty HOME, 59 min 11 s in all against CI's limit of 120 minutes, both configurations SIGNOFF OPEN) timed from its run folders, from the deck's writing to the last file of each run:

| Bench | Runs | Time a run |
|---|---|---|
| whole, nominal | 4 | 600 to 667 s |
| whole, mismatch samples | 32 | 535 to 915 s |
| cal_logic (ff_cold) | 1 | 138 s |
| flow | 1 | 65 s |
| startup | 4 | 51 to 53 s |
| model | 4 | 23 to 30 s (from the first file written) |
| stability | 4 | 11 to 14 s (from the first file written) |
| sparam | 4 | 7 to 13 s |
| noise | 4 | 6 to 12 s |
| logic | 1 | about 1 s |

The spec check took 3430 s and the faults 36 s. The 36 whole runs, eight side by side, are nearly all of CI's time.

The clean-clone run of commit 36068c9 (`bash .ci/run` with an empty HOME, 51 min 3 s in all, both configurations SIGNOFF OPEN), with lna_cal extracted from its routed layout and the whole bench at the default reltol, timed the same way:

| Bench | Runs | Time a run |
|---|---|---|
| whole, nominal | 4 | 491 to 514 s |
| whole, mismatch samples | 32 | 478 to 722 s |
| cal_logic (ff_cold) | 1 | 279 s |
| flow | 1 | 78 s |
| startup | 4 | 45 to 51 s |
| model | 4 | 22 to 30 s |
| stability | 4 | 8 to 14 s |
| sparam | 4 | 5 to 9 s |
| noise | 4 | 5 to 7 s |
| logic | 1 | under 1 s |

The spec check took 2847 s and the faults 28 s, and `make cal` adds one run of the flow to the build (72 s in the next run).

A second clean-clone run, of commit f25fb28 (documents and plots changed since 36068c9; `bash .ci/run` with an empty HOME, 44 min 27 s in all, both configurations SIGNOFF OPEN, values.csv identical to 36068c9's), timed the same way: whole 385 to 435 s nominal and 442 to 547 s with mismatch, cal_logic 249 s, flow 63 s, startup 39 to 44 s, model 19 to 24 s, stability 8 to 11 s, sparam 5 to 7 s, noise 4 to 7 s, logic about 1 s; the spec check took 2472 s and the faults 24 s. The whole bench sets CI's time in both runs. The lna_cal bench takes twice as long as on the kit's SPICE view (279 against 138 s), since the extracted logic carries its wires at the same charge tolerance. CI is still above its aim of 30 minutes.

## Release status

`signoff run --release` holds every row to its limit with nothing left open. Neither configuration passes it yet:

| Run | Verdict | What fails |
|---|---|---|
| `signoff run signoff/lna.toml --release`, commit 46ce178 (48 min 36 s) | SIGNOFF FAIL | nf_corners, s11 and s21, which are pending, and trim_current and cal_cycles, which had no value at ff_cold samples 2 and 8 because DONE never rose with the bench's tolerance of that commit (see Simulator tolerance and run time). The faults and the lock passed. |
| `signoff run signoff/lna_core.toml --release`, commit 8b7d2e8 | SIGNOFF FAIL | core_s21, which is pending. DRC, LVS, extraction, the lock and the layout fault passed. |

A row may stand at a release only with the records of three attempts in its own out_of_reach key, and the specification's rows carry none, so every pending row of the specification fails a release as it stands.
