# Design notes

These notes give tenor-lband's design as it stands: each decision with its reason and figures, the tables behind them, and the failures met on the way with their cause and fix. Each figure names the run that made it. The cuts before the shunt feedback, and the runs that only described them, are in the repository's log.

## Whole circuit

lna_amp joins the five analog blocks with the code as inputs, and lna_top adds the strongarm and the synthesised lna_cal. HALF, the DAC's half-LSB unit, is driven by DONE, so it is off while the SAR searches and on once the code is final. The search therefore truncates and the final current rounds to the nearer code.

The small-signal benches (sparam and noise) run lna_amp. Before their analysis they trim the code with the SAR's own search on operating points (bench/trim.inc): each bit from the MSB down is set, an operating point is solved, and the bit is kept when REP is above VMID. HALF is then switched on, as DONE does in the whole circuit.

The whole bench runs lna_top on transistors, with lna_core and lna_cal extracted from their layouts. VDD and IREF ramp from zero in 0.5 us, the clock starts at 0.7 us, and RST_N is released together with the CLK edge at 0.8 us, the case that the synchroniser is for. The first comparator decision follows at 2.70 us, DONE rises 40 cycles after the release at 4.80 us, and the Rb bypass opens one cycle later. The clock stops after that edge (43 pulses). The core current is averaged over 5.1 to 5.2 us, and a 10 mV tone at 1.05 GHz is then applied from the 100 ohm source for 20 ns. Its gain is the transducer gain 2 |V(RFOUT)| / |Vs| sqrt(100/50), the same definition as S21, fitted over the last ten cycles. The bench also prints M1's gate against NB and the core current's change at the end of the bias wait, and the core current's move during the first slot (Start-up and the bias wait).

## RF path with shunt feedback

The first two cuts had one resonator at each port, and no search of their sizes and board values met S11, S21 and the corner noise figure once the 150 fF bond pads were in the fixture. The third cut closes the RF rows with shunt feedback from the cascode drain to the gate. Rf (res_high_po) and Cf (MIM, to block DC) run from LD back to G inside lna_core, so their wire is drawn and extracted. Through Rf the choke's tank loads the gate, which adds a second resonator to the input, and the feedback trades the surplus mid-band gain for bandwidth at the output.

### Why one resonator could not do it

The gate is a series R-C: gm·Ls/Cgs in series with Cgs and CL's Miller branch. For such a load the Bode-Fano bound, with a flat reflection over a band from ω1 to ω2, is

    ln(1/|Γ|) ≤ π · R · C · ω1 · ω2 / (ω2 - ω1),

so an S11 of -7 dB (|Γ| = 0.447) over 0.7 to 1.4 GHz needs R·C of at least about 29 ps. The gate of the second cut had about 65 ps at 1.4 GHz, so the row sat inside the lossless bound (about -15.7 dB), but one series resonator with the RFIN pad reaches only about -4.8 dB and two about -9.5 dB. The output was the same story: the choke and Cout formed one L-section that lifted 50 ohm to about 620 ohm at LD with Q near 3.4, so the gain peaked at 1.05 GHz and fell 6 to 7 dB at both edges, where 10 dB needs only about 80 ohm at 0.7 GHz and 170 to 190 ohm at 1.4 GHz. The second cut measured S11 of -5.62 to -5.85 dB, S21 of 8.28 to 9.26 dB and NF of 4.19 dB at ss_hot on the extracted core (clean-clone `.ci/run` of commit 2dfe76b). The bound figures are hand analysis of that cut. `make sweep` computes the same bound from its own netlist, with the feedback taken out and Lg removed, from the series R and C at 1.4 GHz (scripts/rf_sweep.py, `make sweep` at the present point, tt):

| Port | Netlist | R (ohm) | C (pF) | Bode-Fano bound (dB) | One series L from 100 ohm (dB) |
|---|---|---|---|---|---|
| gate | with wire loads | 47.7 | 1.214 | -13.9 | -4.3 |
| RFIN (with the pad) | with wire loads | 37.3 | 1.270 | -11.4 | -3.5 |
| gate | without wire loads | 50.0 | 1.197 | -14.4 | -4.4 |
| RFIN (with the pad) | without wire loads | 38.9 | 1.253 | -11.7 | -3.6 |

The bound leaves room for the row, and one resonator does not reach it. With the feedback the same netlist reaches -9.81 dB at tt with wire loads.

### Design point

| Part | Value | Reason |
|---|---|---|
| Rf | res_high_po 1.41/9.8 um, 2.5 kohm | with the choke's tank it sets the real part at G. Less Rf raises S21 at 1.4 GHz and lowers K |
| Cf | four cap_mim_m3_1 units of 25.64 um, 5.3 pF | a short at RF next to Rf, bottom plates on LD so that their substrate capacitance loads LD and not G |
| CL | 0.84 pF | the second input resonance near 0.7 GHz (below) |
| M2 | 8 x 9.3/0.15 um | gm2 well above M1's output conductance when fast and hot (Gain at the fast hot crossings) |
| VCAS decoupling | 1 pF MIM in rf_io | loss at LD above the band, for K at the slow cold low-R crossing (Gain at the fast hot crossings) |
| Cin | 21.9 pF | DC block and part of the input match |
| Cout | 0.95 pF | output match with the choke |
| MBYP (Rb bypass) | 10/0.15 um, two fingers | G follows NB during calibration (Design failures) |
| Lg | 10.7 nH, Q = 30 | board |
| Ls | 0.99 nH, Q = 15 | board |
| Load choke | 30.8 nH, Q = 10 | board |

The point started from the scratch point of review row 32, found on the schematic with the pads and wire loads (Rf 3.23 kohm, Cf 5.32 pF, Lg 10.7, Ls 1.14, choke 33.8 nH, CL 0.22 pF, Cin 15.0, Cout 1.085 pF), with CL then raised to 0.84 pF so that it keeps its job. A coordinate search of Lg, Ls, the choke, Rf, Cf, Cin and Cout on scratch copies of the sign-off decks with the extracted core (CL held, about 100 points at four corners) then traded some K for S11 and S21 margin. The aims of the search were S11 of -9 dB, S21 of 11.5 dB, NF of 3.0 dB at tt and K of 1.3 at every corner. No point reached all four, because every step that raised S21 at 1.4 GHz lowered K below the band, where Rf's loop through the choke is strongest.

### Results on the extracted core

Sign-off decks through `signoff sim` (`signoff sim signoff/lna.toml sparam noise stability --samples 0`, lna_core extracted from its drawn layout with capacitance) on the present design. Each figure is the worst over 0.7 to 1.4 GHz, K and |Δ| over 0.1 to 10 GHz.

| Corner | S11 (dB) | S21 (dB) | S21 at 1.05 GHz (dB) | NF (dB) | K min | \|Δ\| max | Trim code |
|---|---|---|---|---|---|---|---|
| tt | -10.13 | 12.97 | 16.70 | 2.10 | 1.205 | 0.909 | 31 |
| ss_hot | -9.06 | 12.15 | 16.51 | 2.63 | 1.215 | 0.931 | 50 |
| ss_cold | -10.59 | 13.78 | 17.93 | 1.73 | 1.170 | 0.923 | 50 |
| ff_cold | -8.76 | 12.54 | 16.79 | 1.60 | 1.176 | 0.896 | 10 |

Every RF row is met at every corner, and S21 meets its aim of 11.5 dB everywhere. Against the other aims, S11 at ff_cold (-8.76 dB at 0.7 GHz) and K at every corner (1.17 to 1.22) fall short, and the noise figure has a wide margin.

### Sweep with the feedback

`make sweep` (scripts/rf_sweep.py, 10 min on 3 workers) holds Rf and Cf in its own netlist of the core, with estimated wire loads, an ideal bias and X held at 0.58 V, and checks first that its base point equals the netlisted schematic and bench/board.inc. Without wire loads its netlist agrees with the netlisted xschem cells within 0.03 dB at every corner. At the present point:

| Corner | Netlist | S11 max (dB) | S11 at 0.7 GHz (dB) | S21 min (dB) | S21 at 1.05 GHz (dB) | NF max (dB) | K min |
|---|---|---|---|---|---|---|---|
| tt | wire loads | -9.81 | -9.81 | 13.17 | 16.50 | 2.01 | 1.203 |
| ss_hot | wire loads | -8.75 | -11.24 | 12.43 | 16.39 | 2.49 | 1.214 |
| ss_cold | wire loads | -9.90 | -12.47 | 13.93 | 17.64 | 1.65 | 1.177 |
| ff_cold | wire loads | -8.62 | -8.62 | 12.07 | 16.39 | 1.58 | 1.179 |

Removing CL from the sweep's netlist costs 1.96, 2.34, 2.64 and 1.32 dB of S11 at 0.7 GHz at tt, ss_hot, ss_cold and ff_cold. The sweep's search, scored on the aims and on that 1 dB step at the four corners, found a point with more K (Rf 3.07 kohm, Cf 6.81 pF, Lg 15.7 nH, Ls 1.44 nH, choke 23.6 nH, CL 0.975 pF, Cin 22.5 pF, Cout 1.144 pF: S11 -8.90 dB, S21 11.55 dB, NF 2.28 dB at tt and K 1.277 with wire loads), but its S21 is 0.5 dB below the present point's, where the fast hot crossings, which the search does not see, have 0.7 to 0.9 dB to spare, and it moves every board part. The present point stays. The full tables are written to build/sweep/.

### CL's share of the match

CL's Miller branch must still give the specification's second resonance near the lower band edge. At 0.84 pF, ωCL is about 3.7 mS at 0.7 GHz, and Rf supplies the rest of the low-edge match. The table is from scratch copies of the sign-off decks with the extracted core in which only CL's device is changed or removed (a scratch configuration that includes the edited extraction as a netlist; the unedited copy gave the sign-off benches' files byte for byte). The runs had MBC at 4.65 um, which moves only the trim codes, and their chosen row agrees with the present design's sign-off benches within 0.03 dB. S11 at 0.7 GHz is the figure that CL moves.

| CL | tt: S11 worst / at 0.7 GHz | ss_hot: S11 / at 0.7 | ff_cold: S11 / at 0.7 | ff, 1.71 V, 85 C, low R and C: S11 / at 0.7 | S21 worst (dB) | NF worst (dB) | K min |
|---|---|---|---|---|---|---|---|
| removed | -8.20 / -8.20 | -8.45 / -9.38 | -7.48 / -7.48 | -6.76 / -6.76 | 10.96 | 2.48 | 1.164 |
| 0.46 pF | -9.21 / -9.21 | -8.86 / -10.69 | -8.15 / -8.15 | -7.56 / -7.56 | 10.92 | 2.56 | 1.171 |
| 0.84 pF (chosen) | -10.14 / -10.14 | -9.03 / -11.83 | -8.76 / -8.76 | -8.27 / -8.27 | 10.86 | 2.66 | 1.176 |
| 1.60 pF | -9.99 / -12.22 | -8.46 / -13.96 | -10.13 / -10.13 | -9.55 / -9.78 | 10.70 | 2.96 | 1.186 |

S21, NF and K are the worst over the four points. Removing CL costs 1.95 dB of S11 at 0.7 GHz at tt, 2.45 dB at ss_hot, 1.28 dB at ff_cold and 1.51 dB at the fast hot crossing, where S11 without it (-6.76 dB) misses the row. A larger CL helps the low edge at the fast corners, but at ss_hot it moves the second resonance up to about 0.8 GHz, so S11 peaks at 1.06 GHz, and it costs S21 and noise, so 0.84 pF is where the two meet. Most of CL's noise cost is M2's noise through X: with CL removed, M2's share of F at 1.4 GHz and ss_hot halves (below).

### Rf's noise

Rf's current enters at G and leaves LD in phase, so it costs more than Rs/Rf. At 1.4 GHz and ss_hot, the device contributions of .noise on the extracted core (scratch copy of the noise deck with one point at 1.4 GHz and a print of every contribution, with MBC at 4.65 um and trim code 51) give F = 1.834 (2.63 dB): the source 1.00, M1 0.423, M2 0.225, Rf 0.087, M1's gate resistance 0.042, Lg 0.028, the transistors outside lna_core 0.006, Ls and the choke 0.005 each, the source resistors, MB, MBC, MR and MRC and Rb 0.004 each. Rf therefore costs about 0.21 dB at the band's worst point, more than the 0.06 to 0.10 of the plan's budget, because Rf is 2.5 kohm rather than 3.2 kohm. Of M2's 0.225, flicker noise is 0.047. With CL removed, M2's share falls to 0.116 and F to 1.729 (2.38 dB), so M2's noise reaches the output mostly through CL.

### Stability of the feedback

K and |Δ| assume a network with no poles in the right half plane, so the Rf loop is shown directly. The stability bench breaks it with a probe in series with Cf (every MIM with a plate on FB, which finds the four units of the extraction too) and measures the loop gain by double injection. |T| never reaches 1, so its gain margin is the figure. The NB follower's loop is broken with the Rb bypass closed and open, because Cf adds to the 22 pF that NB drives through the bypass.

Stability bench on the present design (`signoff sim signoff/lna.toml stability --samples 0`, lna_core extracted), phase margins in degrees:

| Corner | bias_ref | Follower, bypass open | Follower, bypass closed | Replica, precharge | Replica, integrating | Rf loop peak (dB) | Rf loop gain margin (dB) | Worst phase margin |
|---|---|---|---|---|---|---|---|---|
| tt | 84.7 | 74.0 | 68.8 | 66.9 | 101.9 | -4.05 | 22.7 | 66.9 |
| ss_hot | 85.8 | 73.6 | 89.2 | 66.0 | 83.8 | -5.70 | 24.6 | 66.0 |
| ss_cold | 82.9 | 75.7 | 95.1 | 69.7 | 83.6 | -3.87 | 23.1 | 69.7 |
| ff_cold | 83.8 | 75.5 | 60.9 | 70.4 | 138.7 | -1.68 | 20.0 | 60.9 |

The Rf loop peaks near the choke's tank (0.7 to 0.8 GHz) with |T| of 0.82 at most (ff_cold), and where its phase passes 180 degrees |T| is 20 dB or more below 1. The wider bypass switch brings the follower's loop with the bypass closed down to 60.9 degrees at ff_cold (it was above 90 degrees with the 1 um switch), which is the worst loop there, and above the row's 45 degrees.

### Board tolerance

`make tolerance` (scripts/board_tolerance.py) runs the sparam, noise and stability benches at tt and ss_hot on the extracted core with one board part off its value at a time, through `signoff sim --at`. The table is from the run on the present design (134 s).

| Case | Corner | S11 (dB) | S21 (dB) | NF (dB) | K min | \|Δ\| max | Phase margin (deg) | Rf loop peak (dB) | Rf loop gain margin (dB) |
|---|---|---|---|---|---|---|---|---|---|
| nominal | tt | -10.13 | 12.97 | 2.10 | 1.205 | 0.909 | 66.9 | -4.05 | 22.7 |
| nominal | ss_hot | -9.06 | 12.15 | 2.63 | 1.215 | 0.931 | 66.0 | -5.70 | 24.6 |
| choke +10 % | tt | -9.94 | 12.67 | 2.10 | 1.191 | 0.909 | 67.0 | -3.64 | 22.7 |
| choke +10 % | ss_hot | -8.90 | 11.87 | 2.63 | 1.198 | 0.931 | 66.0 | -5.24 | 24.6 |
| choke -10 % | tt | -8.27 | 12.93 | 2.10 | 1.222 | 0.908 | 66.9 | -4.55 | 22.7 |
| choke -10 % | ss_hot | -9.27 | 12.49 | 2.63 | 1.235 | 0.931 | 66.0 | -6.24 | 24.6 |
| Lg +10 % | tt | -10.24 | 12.95 | 2.14 | 1.206 | 0.909 | 66.9 | -3.77 | 22.2 |
| Lg +10 % | ss_hot | -8.98 | 12.12 | 2.67 | 1.216 | 0.931 | 66.0 | -5.42 | 24.1 |
| Lg -10 % | tt | -9.67 | 12.95 | 2.07 | 1.203 | 0.908 | 66.9 | -4.33 | 23.2 |
| Lg -10 % | ss_hot | -8.89 | 12.14 | 2.61 | 1.213 | 0.930 | 66.0 | -5.97 | 25.1 |
| Ls +20 % | tt | -10.89 | 12.63 | 2.10 | 1.228 | 0.909 | 66.9 | -4.28 | 22.3 |
| Ls +20 % | ss_hot | -9.96 | 11.81 | 2.63 | 1.241 | 0.931 | 66.0 | -5.92 | 24.2 |
| Ls -20 % | tt | -9.02 | 13.27 | 2.10 | 1.180 | 0.909 | 66.9 | -3.83 | 23.3 |
| Ls -20 % | ss_hot | -7.93 | 12.46 | 2.63 | 1.188 | 0.931 | 66.0 | -5.49 | 25.2 |

Every RF row, K above 1 and the stability row hold in every case. The tightest are S11 with Ls 20 % low at ss_hot (-7.93 dB) and S21 with Ls 20 % high at ss_hot (11.81 dB). Every fixture ties VSS directly to ground. With an inductor from VSS to ground in a scratch copy of the sparam deck, K falls to 0.959 at ss_cold with 0.3 nH, and to 0.04 to 0.21 at the four corners with 1 nH, so the macro's VSS needs a connection to the board's ground of negligible inductance.

### Crossings

The RF rows also run in CI at five crossings of the specification's ranges (signoff/lna_crossings.toml): ff at 85 C with 1.71 V and low or high R and C, ff at 85 C and 1.89 V with low R and C, ss at -20 C and 1.71 V with low R and C, and ff at -20 C and 1.89 V with high R and C. There the configuration holds NF, S11, S21, K and |Δ| to the specification's limits, and holds S21 to 10 dB with the code held from a trim at another temperature and supply (below). The stability and start-up benches ran once at the same crossings through a scratch configuration with these corners (`signoff sim CONFIG stability startup`). The table gives the figures of those runs and of `signoff sim signoff/lna_crossings.toml sparam sparam_held noise`, beside the four corners from the same benches on this design.

| Point | Trim code | S11 worst (dB) | S21 worst (dB) | S21 at 1.05 GHz (dB) | S21 worst, code held (dB) | K min | \|Δ\| max | NF worst (dB) | Worst phase margin (deg) | Rf loop peak / gain margin (dB) | Start-up: bias settle_us | Start-up: G settled after the ramp (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff, 1.71 V, 85 C, low R and C | 12 | -8.27 | 10.86 | 14.57 | 10.76 | 1.256 | 0.890 | 2.65 | 66.0 | -4.95 / 22.5 | 0.091 | 0.172 |
| ff, 1.71 V, 85 C, high R and C | 50 | -8.17 | 10.96 | 14.74 | 10.70 | 1.260 | 0.918 | 2.65 | 67.6 | -7.90 / 26.4 | 0.195 | 0.395 |
| ff, 1.89 V, 85 C, low R and C | 9 | -8.32 | 11.01 | 14.76 | 11.01 | 1.249 | 0.890 | 2.62 | 61.5 | -4.71 / 22.4 | 0.095 | 0.218 |
| ss, 1.71 V, -20 C, low R and C | 15 | -9.19 | 12.43 | 17.47 | 12.25 | 1.127 | 0.924 | 1.81 | 65.3 | -1.10 / 19.2 | 0.229 | 0.730 |
| ff, 1.89 V, -20 C, high R and C | 43 | -10.63 | 14.12 | 17.55 | 14.12 | 1.164 | 0.908 | 1.55 | 64.0 | -4.46 / 23.8 | 0.173 | 0.310 |
| tt | 31 | -10.13 | 12.97 | 16.70 | 12.92 | 1.205 | 0.909 | 2.10 | 66.9 | -4.05 / 22.7 | 0.093 | 0.225 |
| ss_hot | 50 | -9.06 | 12.15 | 16.51 | 11.96 | 1.215 | 0.931 | 2.63 | 66.0 | -5.70 / 24.6 | 0.014 | 0.296 |
| ss_cold | 50 | -10.59 | 13.78 | 17.93 | 13.62 | 1.170 | 0.923 | 1.73 | 69.7 | -3.87 / 23.1 | 0.217 | 0.640 |
| ff_cold | 10 | -8.76 | 12.54 | 16.79 | 12.51 | 1.176 | 0.896 | 1.60 | 60.9 | -1.68 / 20.0 | 0.058 | 0.110 |

The held-code column is the worst of four sweeps at the point, each with the code that the SAR's order finds on operating points at one end of the temperature range (-20 or 85 C) and of the supply (1.71 or 1.89 V), with the same process, R and C (bench/sparam_held.sp). The chip trims once at start-up and keeps that code while temperature and supply move. At ff, 1.71 V, 85 C with high R and C the codes are 48, 43, 50 and 46 against the point's own 50, and the lowest, from -20 C and 1.89 V, gives the worst S21. At the four corners the held-code column comes from the same deck through a scratch configuration.

lna_cal alone on transistors (the lna_cal bench) counted right at three crossings with the 8-cycle wait (34 cycles, code 45, no miscount), and with the present wait it counts 41 cycles at ff_cold, code 45, with no miscount (Calibration logic and comparator). The logic does not see the RF path, so those runs stand.

Every block works at every crossing. The two figures nearest their limits are S21 at the fast hot crossings (10.86 dB at 0.7 GHz with low R and C, 10.70 dB with a held code and high R and C) and K at the slow cold low-R crossing (1.127 near 2.3 GHz). The next section gives the design of the cascode for both.

### Gain at the fast hot crossings

The core trims to 4.0 mA at ff, 1.71 V, 85 C as everywhere, so what the fast hot crossings lose is not the bias. It is M1's output conductance. Fast devices when hot give M1's 0.15 um fingers a large output conductance, and M1's drain current divides at X between M2's source (gm2), M1's own output conductance, M2's, and the capacitance at X (CL, M2's source and the wiring, taken here as 7 mS at 1.05 GHz). The share that reaches LD is about gm2 / |gm2 + gds1 + gds2 + jωCX|, so M2 must be wide enough that gm2 stays well above gds1 when fast and hot, and still small enough that CL's Miller branch does its job at the low band edge (CL's share of the match). Schematic operating points after the trim (scratch copy of the sparam deck that prints M1's and M2's small-signal parameters, `signoff sim --schematic`):

| Point | gm1 (mS) | gds1 (mS) | gm2 (mS) | gds2 (mS) | X (V) |
|---|---|---|---|---|---|
| tt | 66.0 | 3.94 | 27.5 | 1.91 | 0.581 |
| ss_hot | 60.2 | 2.60 | 23.8 | 1.26 | 0.538 |
| ff, 1.71 V, 85 C, low R and C | 56.7 | 5.71 | 25.8 | 2.56 | 0.586 |
| ff, 1.71 V, 85 C, high R and C | 56.0 | 6.51 | 26.1 | 2.42 | 0.506 |
| ss, 1.71 V, -20 C, low R and C | 74.4 | 3.13 | 28.3 | 1.48 | 0.553 |

At the crossing gm1 gm2 / |gm2 + gds1 + gds2 + jωCX| is about 42 mS against 53 mS at tt, which predicts -2.1 dB, and the bench's mid-band gain is 2.13 dB below tt. The wider M2 also runs at a lower current density, so with the same VCAS it puts X 0.09 to 0.10 V higher than an M2 of 8 x 5.3 um did (operating points of the extracted core after the trim), and that lowers gds1 too.

A wider M2 raises the gain at every corner, and above the band it lowers K where the output is nearly lossless. At the slow cold low-R crossing K is least near 2.3 GHz, where |S22| is near 0.97. VCAS's decoupling sets how far M2's gate is an AC ground there. With 1 pF in place of 4 pF the VCAS node is about 70 ohm at 2.3 GHz, which adds enough loss at LD above the band to lift K, and costs 0.1 to 0.3 dB of S21 in band. K is then 1.127 there. The choice, from scratch configurations with the extracted core of each size (sparam and sparam_held decks, M2's parasitics as extracted, MBC at M2's density except in the chosen row, whose MBC of 3.9 um keeps the nominal codes in place):

| M2 | VCAS decoupling | S21 worst, ff, 1.71 V, 85 C, low / high R and C (dB) | S21 worst with a held code, those two points (dB) | K min, ss, 1.71 V, -20 C, low R and C | S21 worst at tt (dB) |
|---|---|---|---|---|---|
| 8 x 5.3 um | 4 pF | 9.92 / 9.69 | 9.41 | 1.044 | 12.10 |
| 8 x 6.63 um | 4 pF | 10.40 / 10.38 | 10.05 | 1.032 | 12.63 |
| 8 x 7.95 um | 4 pF | 10.74 / 10.91 | 10.64 | 1.009 | 13.02 |
| 8 x 9.28 um | 4 pF | 10.99 / 11.25 | 10.89 | 0.995 | 13.34 |
| 8 x 7.95 um | 2 pF | 10.70 / 10.82 | 10.55 | 1.055 | 12.91 |
| 8 x 9.28 um | 2 pF | 10.94 / 11.15 | 10.84 | 1.047 | 13.21 |
| 8 x 7.95 um | 1 pF | 10.62 / 10.65 | 10.38 | 1.127 | 12.71 |
| 8 x 9.3 um, MBC 3.9 um (chosen) | 1 pF | 10.86 / 10.96 | 10.70 | 1.127 | 12.97 |

M2 of 8 x 9.3 um with 1 pF keeps K well above the 1.044 that the narrower M2 had, for about 0.1 dB less S21 than with 2 pF. A larger VCAS decoupling lowers K further (8 pF with 8 x 7.95 um gave 0.983). The layout keeps M2's eight fingers and lengthens them, and the cascode row gets a tap stripe of its own, because M2's fingers now end more than 15 um from the ring.

## Linearity and the behavioural model

model/lna.va is a two-port: an input impedance and an output impedance fitted to S11 and S22, a current av·v + a3·v³ into a 1 ohm tank (a parallel resonator followed by one real pole, or the resonator alone) whose voltage drives the output source behind the output impedance, and a voltage and a current noise source at the input with a real correlation. meas/model.py, the model bench, runs the extracted core's S-parameters and noise at the corner, fits the model, compiles it with OpenVAF and simulates it in ngspice.

With the feedback the input has two resonances in the band, so no series R-L-C follows it. The input is taken as R and one reactance, exact at 1.05 GHz, and the model's S11 is right only there. The band shape is fitted by least squares to the core's S21 over the band, and av then makes |S21| exact at 1.05 GHz. The noise is fitted from the extracted core's noise figure at 1.05 GHz with 50, 200 and 400 ohm sources and compared with the core at 100 ohm. Both noise figures have the form a/Rs + b + c·Rs, so three points fix the curve, and the comparison at 100 ohm shows that the compiled model and ngspice's noise of OSDI sources reproduce it. It cannot show a poor fit. Because the correlation is real, a reactive source would see less noise in the model than in the core.

The third-order coefficient comes from a single-tone run at 1.05 GHz (-36 and -30 dBm) on the schematic core, from the current into the core's LD pin. Its third harmonic leaves M1's channel into the degeneration, the feedback and the output network as they are at 3.15 GHz, not as an in-band product sees them. The tone deck therefore ends with an AC run of a unit current across M1's drain and source, and the measured third harmonic is referred back to the channel with that transfer at 3f and forward with the transfer at f. Holding LD at its DC voltage, the other way to remove the 3f network, also removes the loop that sets the gate's swing: M1's gate-source voltage per volt at the port rose from 1.22 to 1.92 at tt, and the model's IIP3 fell 3.2 dB (tt) and 4.7 dB (ff_cold) below the transistors' two-tone figure.

The model's IIP3 was compared once, outside CI, with a two-tone run on the transistors: scratch copies of the tone deck on the schematic core with the whole output network, tones at 1.05 and 1.06 GHz, products at 1.04 and 1.07 GHz, 100 ns kept after 100 ns of settling, at -36, -30 and -24 dBm a tone, 128 steps a 1.05 GHz period (`signoff sim` of a scratch configuration, 93 to 97 s a corner). The IM3 products grow 2.97 to 2.99 dB a dB from -36 to -30 dBm, and the table uses -30 dBm and the worse product. Halving the time step moved the tt figure by 0.05 dB (a run with MBC at 4.65 um, whose codes differ by one to four).

| Corner | Model (dBm) | Transistors with the schematic core, two tones (dBm) | Model minus transistors (dB) |
|---|---|---|---|
| tt | -4.39 | -4.18 | -0.21 |
| ss_hot | -5.28 | -5.41 | +0.13 |
| ss_cold | -6.45 | -6.51 | +0.06 |
| ff_cold | -5.53 | -4.87 | -0.66 |

The model is within 0.2 dB of the transistors with the schematic core at tt, ss_hot and ss_cold and 0.7 dB pessimistic at ff_cold. With the extracted core the IIP3 is lower still: the same run at tt gives -4.90 dBm, 0.72 dB below the schematic core (a copy of the scratch deck that keeps the extraction, 298 s). The transistors' figure itself depends on where the 100 ns window sits in the 10 MHz beat, by up to 0.4 dB (windows ending 110 to 200 ns gave -4.38 to -3.99 dBm at tt in the same run), and the tones still grew by about 0.05 % a beat after the settling time; a drift that slow explains part of that spread, not all of it. A single tone cannot see the 10 MHz beat mixing back into the band, nor distortion that starts outside M1's channel.

Model bench on this design (`signoff sim signoff/lna.toml stability startup model`, about 25 s a corner):

| Corner | iip3_dbm | nf_error_db | S21 over the band against the core (dB) | HD3 slope (dB/dB) | Trim code |
|---|---|---|---|---|---|
| tt | -4.39 | 1.0e-6 | 0.166 | 1.956 | 35 |
| ss_hot | -5.28 | 9.3e-7 | 0.115 | 1.949 | 54 |
| ss_cold | -6.45 | 1.1e-6 | 0.078 | 1.970 | 54 |
| ff_cold | -5.53 | 1.1e-6 | 0.022 | 1.987 | 14 |

The trim codes are those of the schematic core, which the tone runs use. `make records` (scripts/model_records.py) runs the fitted model at tt with swept tone levels: IIP3 -4.56 dBm from the line fit (slopes 0.989 and 3.000) and an input P1dB of -18.76 dBm, from the sign-off run's model outputs, which the datasheet's figures also use.

## Bias and trim

### Reference (bias_ref)

The bias starts from a self-biased VGS/R loop. The sense device M1 (nfet_01v8_lvt, 2.25/4 um) sits with its gate on top of R1 (res_high_po, 1 x 268 um), so the loop settles where I·R1 equals VGS of M1, about 9.5 uA and 0.82 V at tt. M1 runs at about 17 uA per square, just above its zero-temperature-coefficient point, where VGS rises by about 2% from -20 to 85 C. That small positive slope offsets part of the resistor's own temperature coefficient (+5.6% over the range in the kit's model).

The follower M2 closes the loop. It is the native nfet_03v3_nvt, because a 1.8 V device with 0.8 V of source bias needs about 0.65 V of VGS. That leaves M5 only 0.27 V of VSD at ss_cold, and its copy then runs 10% low. With the native device, sense_drain sits within 0.2 V of loop_gate, so M5 and M6 see nearly the same VSD. C1 (200 fF MIM) on sense_drain sets the loop's dominant pole.

The start-up is a weak pull-up M7 (pfet_01v8, 0.42/20 um) on node start, which M8 pulls low as soon as sense_gate rises. While the loop is dead, start is high and M9 drags loop_gate down, which turns on the top mirror and lifts sense_gate. In the running state start sits at 10 mV and M9 carries no current. An operating point started from the zero state (loop_gate at VDD, sense_gate and sense_drain at 0 V) lands in the running state at tt, ss_hot, ss_cold and at ff with low resistors, 1.89 V and 85 C.

The DAC's gate lines come from two copies of M1. M3 sinks its current from a diode of four DAC units with their cascodes, so PB carries exactly four LSB of current and the unit mirrors in the DAC see the same VSD as the diode. M4 (half of M1) feeds the long diode M10, which sets PC so that the unit mirrors run at 0.35 to 0.42 V of VSD.

VCAS is a diode-connected nfet_01v8 (M12, 0.42/0.18 um) carrying three copies of M6's current (28 uA at tt) on top of R2 (res_high_po, 1 x 50 um), whose drop puts x_copy near 0.45 V in ratio to R1. M12 adds about the VGS of M2 at its own current density (65 uA per um of width). M2 runs at 54 uA/um (74.4/0.15 um at 4 mA), so X sits a little above x_copy, at 0.51 to 0.64 V over the corners and crossings (operating points of the extracted core after the trim). At ss, VCAS comes within 0.16 V of VDD and M11 leaves saturation, which holds X at 0.54 V at ss_hot.

The whole of bias_ref draws 42.5 uA at tt (36 uA at ss_hot, 51 uA at ff_cold).

### Current DAC (trim_dac)

Every current cell is a unit of a pfet_01v8_lvt mirror (2/2 um, gate PB) under a pfet_01v8_lvt cascode (4/0.5 um), both repeated as instances. The fixed part is 68 units plus a half unit (1/2 um mirror, 2/0.5 um cascode) with cascode gates on PC, so it gives 68.5 LSB. B0 to B5 switch 1 to 32 units and HALF switches one half unit, which gives I(NB) = LSB · (68.5 + code + 0.5·HALF). 68.5 LSB puts the nominal codes at 31, 50, 50 and 8 at the four corners (DAC range). With PB made from four units, one LSB is a quarter of the reference current, 2.385 uA at tt.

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

### Untrimmed spread

The untrimmed spread misses its aim of -12% to +16% at the corners (-13.8% to +19.3%, schematic operating points of the first cut's DAC) and of ±20% at the crossings (-18.5% to +25.0%). The cause is the resistor. The kit moves res_high_po by ±14% between its corners, and a VGS/R loop turns that into more than ±14% of current, because VGS of M1 itself grows with the current (the loop's sensitivity to R is about 1/(1 - dlnVGS/dlnI), or 1.33, here). With nominal resistors the device corners stay within ±1.6%, so the pairing of slow devices with high resistors works, but it cannot cancel a resistor error that large. No fix was found within a VGS/R reference on res_high_po. The DAC's range with this spread is in DAC range below.

### Trim accuracy

The trimmed current's error is the replica ratio I(M1)/(16 I(MR)) plus the DAC's quantisation, the IREF mirror's error and the comparator. `make trim_mismatch` (scripts/trim_mismatch.py) runs the static trim of the sparam deck (bench/trim.inc on operating points, lna_core extracted, the kit's start-up file, `.option seed` as signoff sets it for a sample) over 200 fixed seeds a corner. After the search it reads the core current, and with REP held at VMID, where the comparator judges it, it splits the error into those terms. Seeds 1 to 8 give the same codes as the whole bench's samples 1 to 8 at tt and ff_cold, so they are the same dies.

| Corner | Mean error (%) | Standard error of the mean (%) | Sigma (%) | Outside 5 % | Worst | Code, mean and sigma | Code range | Nominal code and error |
|---|---|---|---|---|---|---|---|---|
| tt | +0.214 | 0.137 | 1.93 | 0 of 200 | -4.96 % (seed 106) | 30.5, 4.12 | 21 to 41 | 31, +0.09 % |
| ss_hot | +0.068 | 0.120 | 1.70 | 0 of 200 | +4.78 % (seed 55) | 49.1, 4.67 | 39 to 61 | 50, +0.18 % |
| ss_cold | +0.043 | 0.138 | 1.95 | 1 of 200 | -5.13 % (seed 106) | 48.9, 5.45 | 37 to 63 | 50, +0.27 % |
| ff_cold | +0.223 | 0.155 | 2.19 | 4 of 200 | -6.36 % (seed 106) | 9.7, 3.39 | 2 to 18 | 10, -0.07 % |

The mean is within 0.3 to 1.6 standard errors of zero at every corner, so there is no systematic term to mend. The corners share their seeds, so these are not four independent tests. The split of the error, as means over the 200 seeds (standard error in brackets):

| Term | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| replica ratio (%) | +0.010 (0.130), sigma 1.84 | +0.011 (0.117), sigma 1.65 | +0.009 (0.136), sigma 1.93 | +0.012 (0.150), sigma 2.13 |
| quantisation (LSB) | +0.087 (0.020), sigma 0.290 | -0.041 (0.021) | +0.015 (0.021) | +0.033 (0.020) |
| HALF's worth (LSB) | 0.528 | 0.511 | 0.510 | 0.546 |
| IREF mirror, threshold against its input (%) | +0.093 (0.025) | +0.072 (0.024) | +0.009 (0.030) | +0.136 (0.026) |

The ratio carries the whole spread and has no mean. The quantisation is uniform within half an LSB in 190 to 197 of 200 dies, and the search's code was the right one in every die not at an end of the range (one die at ss_cold stops at code 63). HALF and the mirror together add +0.02 to +0.2 %, less than a fix could be worth. The same seeds gave a sigma of 2.03 to 2.56 % and 2 to 10 dies outside 5 % a corner with M2 of 8 x 5.3 um. Why the wider M2, with X 0.1 V higher, lowers the spread has not been worked out.

The whole sign-off run's samples 1 to 8 are the static trim's seeds 1 to 8. They average 0.2 to 0.7 % low, where the static trim of those seeds averages 0.1 to 0.5 % low. Where the codes agree, the whole bench reads at most 0.25 % lower than the static trim of the same seed, and at most 0.03 % higher. In 3 of 16 samples at ss_hot and ss_cold its comparator took one code lower (about 1 % each, the open comparator_after_step case).

The extracted core now spreads as the schematic does. The same static trim on the schematic at tt (`python3 scripts/trim_mismatch.py --schematic --corners tt`) gives a ratio sigma of 1.81 % and 1 of 200 outside 5 %, against 1.84 % and none extracted. With M2 of 8 x 5.3 um the extraction gave 2.17 % against the same 1.81 %, and why has not been found. `make mismatch` (scripts/replica_mc.py), the ratio alone on the schematic core with REP at VMID and XR held at X, 200 fixed seeds a corner (144 s of CPU on 2 jobs):

| Corner | Mean ratio | Sigma (%) | Min | Max | Outside 5 % |
|---|---|---|---|---|---|
| tt | 0.9995 | 1.79 | 0.9488 | 1.0458 | 1 of 200 |
| ss_hot | 0.9995 | 1.65 | 0.9526 | 1.0418 | 0 of 200 |
| ss_cold | 0.9995 | 1.89 | 0.9459 | 1.0485 | 1 of 200 |
| ff_cold | 0.9994 | 1.95 | 0.9445 | 1.0504 | 3 of 200 |

So up to 2 % of dies end outside 5 % on the extracted core (0 to 4 of 200 a corner), and the specification's trim current row is missed on those dies, although it passes on its 8 fixed samples a corner. A whole run with the logic acting does not save such a die: copies of the sign-off run's whole deck at ff_cold with seeds 106 and 55, which the static trim puts at -6.36 and +5.77 %, ended on the same codes (4 and 18) at 6.59 and 5.57 % from 4.0 mA. The ratio's sigma is set by the threshold mismatch of M1's units and MR, whose geometry factor is fixed by the unit of 50/0.15 um that the RF design needs, and by MR's source resistor, now 16 units. The open item is listed as trim_yield in signoff/pending.

### DAC range

The nominal codes from the small-signal benches' search (`signoff sim signoff/lna.toml sparam --samples 0` and the crossing configuration) and the static trim's spread:

| Point | Code | Sigma (codes) | Code - 3 sigma | Code + 3 sigma | Dies at an end of 200 |
|---|---|---|---|---|---|
| tt | 31 | 4.12 | 18.6 | 43.4 | 0 |
| ss_hot | 50 | 4.67 | 36.0 | 64.0 | 0 |
| ss_cold | 50 | 5.45 | 33.6 | 66.4 | 1 at 63 |
| ff_cold | 10 | 3.39 | -0.2 | 20.2 | 0 |
| ff, 1.71 V, 85 C, low R and C | 12 | 3.7 (scaled) | 0.9 | 23.1 | not run |
| ff, 1.71 V, 85 C, high R and C | 50 | 5.5 (scaled) | 33.6 | 66.4 | not run |
| ff, 1.89 V, 85 C, low R and C | 9 | 3.6 (scaled) | -1.7 | 19.7 | not run |
| ss, 1.71 V, -20 C, low R and C | 15 | 3.8 (scaled) | 3.5 | 26.5 | not run |
| ff, 1.89 V, -20 C, high R and C | 43 | 5.1 (scaled) | 27.6 | 58.4 | not run |

The crossings' sigma is the corners' worst relative sigma, 4.60 % of (68.5 + code). The range does not hold 3 sigma at every point: the band runs from -1.7 (the fast hot high-supply crossing) to 66.4 (ss_cold and the fast hot low-supply crossing with high R and C), about 68 codes against 63. The corners alone run from -0.2 to 66.4. The code's sigma is about twice what the replica ratio explains, so much of its spread is the bias chain's scale against IREF. It moves the code, not the trimmed current, except where the code stops at 0 or 63.

Scratch copies of the static-trim deck with current senses, 120 of the same seeds at tt, ff_cold and ss_cold, split the code's variance by device group on the design with M2 of 8 x 5.3 um. The code followed 100.5 times the threshold over I(MR) at code 32, less 68.5, with R² of 0.985 to 0.995.

| Group (term) | Sigma at tt / ff_cold / ss_cold (%) | Share of the code's variance, tt / ff_cold / ss_cold |
|---|---|---|
| bias_ref, current of the PB diode | 2.65 / 2.67 / 3.09 | 0.36 / 0.33 / 0.39 |
| DAC units against the PB diode | 1.31 / 1.25 / 1.65 | 0.09 / 0.07 / 0.11 |
| MB, core current against I(ND) | 2.21 / 2.23 / 2.58 | 0.25 / 0.23 / 0.27 |
| MR, 16 I(MR) against the core current | 2.12 / 2.12 / 2.41 | 0.23 / 0.21 / 0.24 |
| trim_sense threshold | 0.37 / 0.38 / 0.44 | 0.01 / 0.01 / 0.01 |

No group dominates. bias_ref's share is mostly its M5/M6 mirror, which its loop amplifies by about 1.3, and its M3/M1 copy; R1's own current moves by only 0.6 %. The native follower's offset and VCAS explain almost nothing (R² of 0.03 and below 0.01). From the kit's mismatch coefficients, four times the gate area of bias_ref's mirrors brings the code's sigma at ss_cold from 5.75 to 4.8 codes, and 2.5 codes needs MB and MR 3.4 times larger as well, which at L = 0.15 um means 3.4 times their current. The range can instead be fitted by a larger LSB. On the present figures, an LSB 1.12 times today's with a fixed part of 58.5 new LSB puts code - 3 sigma at 1.1 at the fast hot high-supply crossing and code + 3 sigma at 61.9 at ss_cold, at the cost of a half-LSB error 1.12 times today's. That change is arithmetic on these figures and has not been simulated.

The open item is listed as dac_range in signoff/pending.

## Start-up and the bias wait

At power-up LD follows VDD through the board's choke, Cf couples part of the ramp into G, and G then settles to NB through MBYP, which BYPASS holds on from reset but which conducts only once VDD is high. The start-up bench (bench/startup.sp) therefore holds the RF blocks with the board's choke, Ls, Lg and pads, the code at mid-scale and BYPASS high, and ramps VDD and IREF from zero in 1 us and in 1 ms. It prints three settling times after the end of the ramp, the worse ramp kept:

| Figure | Band | Meaning |
|---|---|---|
| settle_us | 2 % of the DAC's final current | the specification's start-up row |
| g_settle_us | 46 uV of V(G) - V(NB) around its final value | a tenth of the smallest LSB (4.0 mA over 131.5 units) through M1's gm/ID of 16.5 /V at tt |
| core_settle_us | 0.076 % of the core current through the choke | the same tenth of an LSB |

`signoff sim signoff/lna.toml startup --samples 0`, and a scratch configuration with the crossings' corners for the crossings (about 50 s a corner alone):

| Corner | settle_us | g_settle, 1 us ramp | g_settle, 1 ms ramp | G - NB at the end | G - NB peak, 1 us / 1 ms ramp (mV) | core_settle, 1 us ramp | Core at code 32 (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.093 | 0.225 | 0 | below 1 nV | -93.1 / -85.5 | 0.744 | 4.022 |
| ss_hot | 0.014 | 0.296 | 0 | below 2 nV | -91.8 / -80.0 | 0.287 | 3.391 |
| ss_cold | 0.217 | 0.640 | 0 | below 2 nV | -87.5 / -60.9 | 0.606 | 3.393 |
| ff_cold | 0.058 | 0.110 | 0 | below 1 nV | -80.6 / -67.2 | 0.188 | 5.072 |
| ff, 1.71 V, 85 C, low R and C | 0.091 | 0.172 | 0 | below 1 nV | -146.3 / -1.3 | 0.186 | 4.912 |
| ff, 1.71 V, 85 C, high R and C | 0.195 | 0.395 | 0 | below 1 nV | -152.3 / -2.2 | 0.368 | 3.429 |
| ff, 1.89 V, 85 C, low R and C | 0.095 | 0.218 | 0 | below 1 nV | -135.3 / -1.4 | 0.203 | 5.087 |
| ss, 1.71 V, -20 C, low R and C | 0.229 | 0.730 | 0 | below 3 nV | -92.7 / -46.9 | 0.686 | 4.792 |
| ff, 1.89 V, -20 C, high R and C | 0.173 | 0.310 | 0 | below 1 nV | -73.1 / -85.3 | 0.370 | 3.595 |

The 1 us ramp always settles later. Cf moves G by a few tens of millivolts before MBYP conducts. The large negative peaks are G lagging NB, which jumps when the reference starts as VDD reaches its final value, and G follows through MBYP. No DC current flows through Rb or MBYP, so G ends within nanovolts of NB. With the board's parts, settle_us at ss_hot is 0.014 us because I(NB) only overshoots and does not dip below the band after it. The core current's 0.076 % band is reached last at tt (0.744 us), well inside the wait.

lna_cal's bias wait was set at twice the slowest settling of G, 0.772 us at the slow cold low-R crossing, which the present cascode brings to 0.730 us there. RST_N may be released at the end of the ramp at the earliest (Calibration in the datasheet), and the wait ends WAIT_CYCLES + 1 cycles after the release, so with WAIT_CYCLES = 15 (1.6 us) the wait is 2.2 times the slowest settling. DONE rises 40 cycles after a release on a CLK edge, as in the whole bench, and 41 after a release between edges, within the 100 that the specification allows.

The whole bench shows the bias settled when the wait ends, three cycles before the first strobe and before the first precharge: G against NB there and its change over the last cycle of the wait, and the core current's change over that cycle. Two rows of the project's own in signoff/lna.toml guard the wait. gate_settle holds g_settle_us to 0.8 us at the four corners, and bias_settled holds the core current's change over the last cycle of the wait to 0.076 %, a tenth of the smallest LSB, in all 36 whole runs.

In the sign-off run of commit 27d17da (Sign-off run):

| Corner | G - NB at the end of the wait (uV) | G's change over its last cycle (uV) | Core current's change over that cycle (%) | Same, worst of 8 samples (%) | Core's move during the first slot, nominal / samples (%) |
|---|---|---|---|---|---|
| tt | -0.11 | 0.095 | 0.0022 | 0.00002 | 0.009 / -0.252 to 0.000 |
| ss_hot | 0.06 | 0.012 | 0 | 0.00003 | 0.000 / 0.000 |
| ss_cold | 0.11 | 0.011 | 0.00003 | 0.00006 | 0.000 / 0.000 |
| ff_cold | 0.03 | 0.001 | 0 | 0.00002 | -0.002 / -0.003 to -0.001 |

A first form of bias_settled took the cycle just before the first strobe, and failed in four of the eight tt samples of a clean-clone sign-off run of commit d69cbde (0.26 to 0.64 %), which was stopped there. Those samples trim to codes 29 to 31, so at code 32 the replica is stronger than IREF, and after the first precharge REP falls away from VMID. Its swing reaches NB through MR, and the core current moves by up to 0.6 % from one cycle of the slot to the next, while it had been steady to 0.0004 % at the end of the wait. That is the slot's own disturbance, not the bias's settling, and it belongs to the open comparator_after_step case. The bench now prints it as core_slot_pct.

## Calibration logic and comparator

### SAR search

lna_cal trims the bias once after reset. It holds the DAC at mid-scale (code 32) while the bias settles, then tries each bit from the MSB down. A trial bit is kept when the comparator reports REP above VMID (the replica is weaker than the reference), and cleared otherwise. Because the search keeps the largest code whose replica is still weak, it truncates. The half-LSB unit that DONE switches on turns that into rounding.

RST_N is asserted asynchronously and released through a two-stage synchroniser. Every output comes straight from a flip-flop, so the DAC and the comparator never see a glitch.

| Port | Direction | Meaning |
|---|---|---|
| CLK | input | 10 MHz calibration clock |
| RST_N | input | active-low reset, asynchronous assertion |
| CMP | input | comparator output, 1 keeps the trial bit |
| CMP_CLK | output | comparator strobe, high for one cycle a bit |
| PRECHARGE | output | sets REP to VMID in the first cycle of each slot |
| BYPASS | output | closes the Rb bypass from reset until one cycle after DONE |
| DONE | output | high once the code is final, until the next reset |
| CODE5..CODE0 | output | DAC code, 32 during reset |

The timing counts rising CLK edges after RST_N rises, for a release between two edges. A release on an edge can be seen one edge later.

| Edge | Event |
|---|---|
| 1, 2 | synchroniser, code 32 |
| 3 to 17 | bias wait, WAIT_CYCLES = 15, code 32 |
| 17 | PRECHARGE for bit 5 |
| 20 | CMP_CLK rises for bit 5 |
| 21 | bit 5 is kept or cleared, bit 4's trial is set, PRECHARGE |
| 20 + 4k, 21 + 4k | strobe and decision of bit 5 - k (k = 0 to 5) |
| 41 | bit 0 decided, DONE rises, HALF comes on |
| 42 | BYPASS falls |

Calibration takes 41 cycles of the 100 that the specification allows. The wait is set from the start-up bench (Start-up and the bias wait), and each slot is one cycle of precharge, two of integration and the strobe.

| Run | Result |
|---|---|
| tests/logic/run_logic.sh, Icarus, every target from 0 to 65 codes in half-code steps, then -2.5 and 200, with WAIT_CYCLES = 15 | failures = 0, reset_unknowns = 0 |
| the lna_cal bench at ff_cold (lna_cal extracted from its routed layout, a stand-in comparator latched by a kit flip-flop) | 41 cycles, code 45, six strobes, no miscount (`signoff sim signoff/lna.toml cal_logic --samples 0`, 8 min 35 s with the start-up bench beside it) |

The testbench reads WAIT_CYCLES and SLOT_CYCLES from the design, and its model comparator latches 20 ns after CMP_CLK rises and holds its decision, like the real one, so a decision taken on the wrong edge fails. Note that Icarus evaluates $isunknown wrongly on a concatenation, so the testbench checks unknowns with a reduction XOR instead.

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

### Simulator settings of the whole bench

The whole bench runs Gear with chgtol = 1e-16 C and KLU at the default reltol. With the kit's SPICE view of the logic a latch could flip on one accepted step with no edge at its clock, and the default charge tolerance of 1e-14 C let that happen even with the extracted logic (32 cycles in one copy of the tt deck); 1e-16 C has counted right in every whole run since, 36 a sign-off. The largest step is 10 ns. Against a 1 ns step at ff_cold and ss_cold the code was the same, the current within 0.001 % and the gain within 0.01 dB.

During the tone a repeated triangle on a resistor of its own puts breakpoints every 25 ps with none between, because Gear damps the 1.05 GHz tone in the output network when its steps grow. The marks set the gain read at tt:

| Time marks | Largest step in the tone | gain_db at tt |
|---|---|---|
| triangle, 50 ps | 27 ps | 15.321 |
| triangle, 25 ps (the bench) | 13 ps | 15.407 |
| triangle, 12.5 ps | 6.6 ps | 15.447 |

Those runs predate the feedback, so their gain is not today's; the 25 ps marks read 0.04 dB below the finest.

One whole run at tt takes 517 s alone with the 8-cycle wait (`signoff sim signoff/lna.toml whole --corner tt --samples 0`, two other simulations on the machine), against 643 s for the first cut; the aim of a third of that (214 s) is not met. ngspice's own accounting puts 72 % of the time in device evaluation. The routed logic has 1277 transistors and 4433 wire capacitors, lna_core 493 transistors of which 120 are dummy fingers with all four terminals on VSS, and 47 % of the accepted time points lie within 2 ns of a clock edge. Three attempts were made: chgtol = 1e-17 C at the default reltol (fast, but DONE never rose in 2 of 36 runs), the DAC's multipliers with shorter time marks, and the logic extracted from its routed layout with fewer dummies (498 s). The longer bias wait adds 0.7 us of clocked time, so a run is now about a fifth longer. On the day of the sign-off run of commit 27d17da the bench took 884 s at tt beside one other whole run, against 886 s for the design with M2 of 8 x 5.3 um beside it (Sign-off run).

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

## Calibration logic in the stock flow

flow/run_flow.sh runs OpenROAD-flow-scripts on lna_cal (sky130hd, read through slang) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, then times the routed design again with flow/lna_cal.sdc at both corners with a 5 % derate. The clock is the 10 MHz calibration clock. RST_N reaches only the reset synchroniser, so its path is bounded at 20 ns for recovery and has no removal check.

| Figure | Value |
|---|---|
| route violations | 0 |
| worst setup slack | 19.912 ns (the RST_N bound at the fast corner) |
| worst hold slack | 0.094 ns |
| routed cells, taps and fillers left out | 105 cells, 1229.93 um2 |
| wall time of `make cal` (flow, layout and netlist) | 1 min 35 s |

Figures from `make cal` with WAIT_CYCLES = 15 (build/flow/figures.log); the counter now has four bits in place of three, and the routed design 105 cells against the 8-cycle design's 99. The flow keeps the kit's clkdlybuf4s15 cells out, because they break Magic's licon.8a rule (Logic extracted from its routed layout), and the hold repair takes clkdlybuf4s25_1 instead. The flow bench of the sign-off reruns the flow and gives the same figures (Sign-off run).

## Planted faults

| Fault | Patch | Caught by | Figures |
|---|---|---|---|
| MR's source strapped to S1 in the layout script | tests/faults/mr_source_on_s1.patch | LVS of lna_core | |
| rep_reg's Miller capacitor on VSS instead of the first stage's output | tests/faults/rep_reg_cc_on_vss.patch | stability row | phase margin 0.2 to 7.6 degrees over the four corners (the fault check of the sign-off run) |
| Rb drawn with L = 5 instead of 50 um (about 5 kohm) | tests/faults/rb_short_length.patch | not caught since the shunt feedback, listed in signoff/pending | NF 2.21 dB at tt (2.10 without it) in the fault check of the sign-off run. Before the feedback it gave 3.59 dB against 3.34 dB, and moved the model's NF at 1.05 GHz from 1.76 to 1.98 dB |
| M1's gate resistance divided among the 16 units instead of the 160 fingers (43 ohm in place of 4.3 ohm) | tests/faults/gate_resistance_per_unit.patch | nf_corners row | NF 4.14 dB at ss_hot (2.63 without it) and 3.46 dB at tt (the fault check of the sign-off run). On the design with M2 of 8 x 5.3 um the model's NF at 1.05 GHz moved from 2.24 to 3.73 dB at ss_hot and from 1.81 to 3.18 dB at tt (`signoff sim` of noise and model on a patched copy) |
| the SAR clears the next trial bit instead of the decided one | tests/faults/sar_clears_next_bit.patch | logic bench | 5238 failed checks, every search ends at code 63 |
| the routed lna_cal's pin labels left on the flow's pin shapes | tests/faults/cal_labels_on_pins.patch | LVS of lna_cal | 605 nets in the layout against 594, every signal port short of its buffer's transistors (the same layout in a scratch configuration that runs only LVS) |

Leaving rep_reg's Miller capacitor out entirely is not caught, because the loop still has 61 to 66 degrees with its unity gain near 160 MHz. The planted slip is the one that hangs the capacitor on ground. Runs: `signoff sim` of the named bench on a copy of the tree with the patch applied, at the corners given.

## Sign-off run

`bash .ci/run` in a fresh clone of commit 27d17da with an empty HOME took 89 min 49 s on 8 cores. signoff/lna_core.toml ended SIGNOFF PASS (core_s21 13.65, 12.96, 14.66 and 13.57 dB) and signoff/lna_crossings.toml SIGNOFF PASS (6 of 6 rows in 33 s). signoff/lna.toml ended SIGNOFF OPEN: its spec check passed 22 of 22 rows in 5131 s, and the faults passed 3 of 4 in 36 s, rb_short_length being the listed open item. All 36 whole runs counted 40 cycles. The RF, start-up and model rows gave the figures of the sections above.

| Corner | Code | Core current (mA) | Error (%) | Power (mW) | Gain at 1.05 GHz (dB) | Trim error of samples 1 to 8 (%) |
|---|---|---|---|---|---|---|
| tt | 31 | 4.002 | +0.05 | 8.78 | 16.65 | -1.41, +0.25, -1.51, -1.20, -0.45, +1.01, -0.65, +2.06 |
| ss_hot | 50 | 4.001 | +0.02 | 8.31 | 16.45 | -1.30, +0.55, -1.86, -1.73, +0.17, +0.44, -1.55, +1.41 |
| ss_cold | 50 | 4.008 | +0.19 | 8.32 | 17.87 | -1.79, +0.02, -2.14, -1.44, -0.50, +0.86, -1.64, +1.42 |
| ff_cold | 10 | 3.989 | -0.29 | 9.23 | 16.74 | -2.20, +0.25, -2.61, -1.37, +0.09, +1.35, -1.04, +1.61 |

The codes of the samples run from 5 to 56. Wall time of each run, read from the run folders, with up to 8 runs side by side:

| Bench | Runs | Time a run |
|---|---|---|
| whole, nominal | 4 | 902 to 1027 s |
| whole, samples | 32 | 898 to 1126 s |
| cal_logic | 1 | 644 s |
| flow | 1 | 92 s |
| startup | 4 | 51 to 77 s |
| stability | 4 | 8 to 18 s |
| model | 4 | 19 to 30 s |
| sparam | 4 | 6 to 8 s |
| noise | 4 | 5 to 8 s |
| logic | 1 | 1 s |

The whole runs, in five rounds of up to eight, are nearly all of the spec check, and CI stays above its aim of 30 minutes and above half its limit of 120. Every bench ran slower than in the sign-off run of commit 6bd11c4 (66 min 19 s, whole runs of 669 to 823 s), the lna_cal bench too (644 s against 436 s), which holds no part of the RF path. After the sign-off run, a whole run at tt of this design and one of the design with M2 of 8 x 5.3 um, side by side, took 884 and 886 s, so the machine and not the design made the runs longer.

## Open items

signoff/pending holds every item that is not met, each with its figure:

| Item | Figure | What bounds it |
|---|---|---|
| comparator_after_step | 4 of 10 slots decided wrongly by 0.1 LSB at ss_cold and 1 at ff_cold after a code step or a railed slot (`make trim`), 24 of 80 over the four corners and four crossings | REP is still 20 to 440 mV from VMID after its precharge, and its swing also reaches NB through MR (Start-up and the bias wait) |
| whole_run_time | 517 s alone at tt with the 8-cycle wait, about a fifth more with the present wait, against 214 s; 884 s beside one other run on a slower day | device evaluation of about 2300 transistors at a charge tolerance of 1e-16 C (Simulator settings of the whole bench) |
| trim_yield | 0 to 4 of 200 dies a corner outside 5 % on the extracted core | the threshold mismatch of M1's units and MR, whose unit the RF design fixes at 50/0.15 um |
| dac_range | code +- 3 sigma from -0.2 to 66.4 at the corners, -1.7 at the fast hot high-supply crossing | the bias chain's mismatch against the 6-bit range; a 1.12 times larger LSB, not yet simulated |
| lna:faults:rb_short_length | NF at tt 2.21 dB with the slip against 2.10 dB | the shunt feedback lowers the impedance at G, so Rb's noise hardly shows |

### Release status

`signoff run --release` allows nothing open, so the listed fault alone fails it, and it was not run on this design.

## Design failures

Each row is a failure met while building the design, with its cause and the fix.

| Failure | Cause | Fix |
|---|---|---|
| At ff, 1.71 V, 85 C, S21 fell to 9.69 dB with high R and C and 9.92 dB with low, and to 9.41 dB with the code held from a trim at -20 C and 1.89 V. The crossing had been run once outside CI and kept as neither a row nor a pending item. | Fast hot devices give the short M1 and an M2 of 8 x 5.3 um a high output conductance, so M1's current divided at X away from M2's source (gm2 17.7 mS against gds1 of 6.5 mS on the schematic). | The crossings became rows (signoff/lna_crossings.toml, with the held-code sweep), and M2 went to 8 x 9.3 um (Gain at the fast hot crossings). |
| A wider M2 alone took K at the slow cold low-R crossing from 1.044 to 1.009 (8 x 7.95 um) and 0.995 (8 x 9.28 um). | More gain above the band, near 2.3 GHz, where the output is nearly lossless (\|S22\| near 0.97). | VCAS's decoupling went from 4 to 1 pF, which makes M2's gate less of an AC ground there; K is then 1.127. |
| With MBC at M2's new density (4.65 um) the nominal codes rose to 51 at ss_cold and 13 at ff_cold, and in `make trim_mismatch` 7 of 200 dies stopped at code 63 at ss_cold against 2. | XB, and so MB's drain, moved up with the wider MBC, so the DAC needed more current for the same core current. | MBC of 3.9 um, which puts the nominal codes back at 50 at ss_hot and ss_cold and gives 10 at ff_cold. |
| With Cf in place the whole bench read the core 2.8 % low at ss_cold without mismatch (3.86 mA at DONE, 3.89 mA at the read), where the code equalled the small-signal search's. | The 1 um Rb bypass switch is about 72 kohm at ss_cold (NB at 0.84 V on its source, and the narrow device's threshold), so it did not hold G at NB. G settled through Rb and Cin + Cf + Cgs, now 22 pF, with a time constant near 1.6 us, and was still rising at the read (3.985 mA in a copy of the bench run on to 9.6 us). | MBYP is 10 um in two fingers (2.65 kohm at ss_cold). The same run then reads 3.995 mA at DONE and an error of 0.37 %, and the four corners without mismatch end 0.30 to 0.58 % from 4.0 mA. The follower's loop with the bypass closed drops to 58.9 degrees at ff_cold. |
| The stability bench's first cut of the Rf loop, with Cf's plates as the probe's input side, gave -T/(1 + 2T) in place of T. | The loop's signal returns to G through Cf, so Cf's side of the cut is the loop's output. | Cf's plates move to a node of their own on the probe's output side. A toy loop in tests/test_stability.py holds both directions. |
| The model bench failed at every corner with the feedback: the input's reactance fitted a negative L, and the gain fitted no resonator and pole. | With Rf the input has two resonances in the band, so no series R-L-C follows it, and the voltage gain peaks within the band with no pole above it. | The input is taken as R and one reactance exact at 1.05 GHz. The band shape may peak up to an octave outside the band, and where no pole fits it falls back to a resonator alone, which may be overdamped. `signoff sim signoff/lna.toml model` then fits a resonator alone at tt and ff_cold (Q 0.61 and 0.77) and a resonator at 1.65 GHz with a pole at 0.33 to 0.37 GHz at ss_hot and ss_cold, and gives NF errors near 1e-6 dB and S21 within 0.077 dB of the core over the band. The model's S11 is right only at 1.05 GHz. |
| The planted Rb slip (tests/faults/rb_short_length.patch) no longer fails nf_typical. | With the feedback the impedance at G is low, so 5 kohm of Rb raises the noise figure at tt only from 2.23 to 2.34 dB. | The fault stays and is listed in signoff/pending as not caught. tests/faults/gate_resistance_per_unit.patch (M1's gate resistance ten times too high) is the circuit fault that moves the model's figures now. A Cout with its digits swapped failed s21 too, but the model's fit failed on it outright, so it moves no model figure and was not kept. |
| The stability bench ignored `--at` for the board parts. | It included the kit's header before bench/board.inc, and ngspice keeps the last `.param` of a name. | The header is included after board.inc, as in the decks. |
| The 8-cycle bias wait ended 1.17 times the slowest settling of M1's gate after a release at the ramp's end. | The wait had been set from the bias current alone (0.254 us at ss_cold), before the start-up bench held the choke and measured G, which follows NB through MBYP only once the reference has started (0.772 us at the slow cold low-R crossing). | WAIT_CYCLES = 15, twice the slowest settling, and the rows gate_settle and bias_settled. |
| The project's row bias_settled failed in four of the eight tt samples of a clean-clone sign-off run of commit d69cbde (0.26 to 0.64 % against 0.076 %), which was stopped once it had shown it. | It read the core current over the cycle before the first strobe. In dies whose final code is below 32, REP falls away from VMID after the first precharge, and its swing reaches NB through MR. | The row reads the last cycle of the wait, before the first precharge. The slot's move is printed as core_slot_pct and stays with comparator_after_step. |
| The whole bench's first run with the first-decision figures gave no value at any corner. | ngspice's meas reads `$&t_before-100n` as a name, not as an expression. | The time is computed into a vector first. |
| The model's IIP3 was 0.8 to 2.9 dB optimistic at tt, ss_hot and ss_cold against a two-tone run on the transistors, and 0.5 dB pessimistic at ff_cold. | a3 came from the third harmonic of the LD current, which leaves M1's channel into the degeneration, the feedback and the output network as they are at 3.15 GHz. | The third harmonic is referred back to M1's channel and forward at 1.05 GHz with an AC transfer from a current across M1 (Linearity and the behavioural model). The model is then 0.3 to 1.4 dB optimistic. |
| With LD held at its DC voltage for the a3 run, the model's IIP3 fell 3.2 to 4.7 dB below the transistors' two-tone figure. | Holding LD removes the Rf loop, so M1's gate swings 1.6 times as far for the same port voltage. | Not used; a3 is referred to M1's channel instead. |
| The trim search ended at code 63 at tt with the core at 3.7 mA. | MB was a plain diode with 0.7 V across it while M1 sat at 0.36 V. At L = 0.15 um the output conductance made each M1 unit run about 30 % below MB, which used up the DAC's range. | MB got its own cascode MBC (one M2 unit, gate on VCAS), so its drain sits near X. The search then ends at code 35 at tt. |
| The core settled 2 % low after the search, then 3 % high. | MR's drain sits above or below X with MRC's width (4 um gave XR 19 mV above X). | MRC set to 3.5 um, which puts the core at 4.0 mA after trim at tt. The spread over the corners is still open (finding 4). |
| A 100 ohm shunt at the input of a noiseless amplifier read an NF of 3.40 dB, where 3.01 dB is exact. | ngspice 45 reads a resistor's instance `temp` 27 degrees high in .noise: temp=16.85 gave 317 K at every circuit temperature. | The source resistor takes temp=-10.15, which gives 290.0 K at -20, 27 and 85 C. A pytest case (tests/test_noise.py) holds this. |
| `setplot noise1` failed in the noise bench. | The trim search's operating points renumber the plots. | `setplot previous` after `.noise`. |
| A port source could not serve the NF bench. | A `portnum` source carries its z0 at DC and in .noise, without noise. | The noise bench has its own plain source and 100 ohm resistor. |
| The start-up bench's upper 2 % crossing found nothing. | I(NB) never overshoots by 2 %, so that measure legitimately fails. | The bench lists it as may_fail. A failed lower crossing still fails the run. |
| The IREF node went to -1.1 V at the start of the whole bench. | The bench's 250 uA sink was on before VDD. | The sink ramps with VDD. |
| lna_cal on transistors missed DONE at tt and ran on to code 51 where the search had found 35, and in one mismatch sample at tt raised DONE after 75 cycles. | CLK reached the 17 flip-flops with the bench's 2 ns edge and no buffer. A flip-flop's Q moved 1.2 ns into the edge while CLK was still at 1.24 V of 1.8 V, so a flip-flop that switches later on the ramp (mismatch moves the points) could clock after its input had already changed. The RTL and the gate netlist in Icarus follow the intended sequence. | Synthesis puts a clock buffer (clkbuf_4) on CLK, so every flip-flop sees one sharp edge. The sample that had failed then calibrates in 81 cycles. The whole bench also keeps trtol=1, which had cleared the miss at tt before the buffer was in. |
| The strongarm's latch pulled REP down by 11 mV at every strobe. | The latch input pair's channel charge on a 100 kohm node. | A resistor-loaded preamp in front of the latch, 4 to 6 uA. |
| The strongarm decided 5 mV inputs wrongly at ff_cold and ss_cold with a 0.1 ns step. | The trapezoidal rule turns a regeneration faster than half a step into a sign flip. | 50 fF on the latch nodes, so decisions take about 1 ns and hold with a 5 ns step. |
| xschem exited with status 10 on lna_core. | Symbol pins declared inout against ipin in the schematic. | Pin directions made equal. |
| K fell below 1 near 0.1 to 0.25 GHz with a 30 to 100 pF bypass and 50 mV of degeneration. | The source resistors in parallel with the bypass look like a negative inductance of R squared C below the RC corner, which gives a negative input resistance. | 30 mV of drop (7.5 ohm for M1) and 72 pF, so R squared C stays below Ls. |
| S11 and S21 miss by about 1.5 dB once the 150 fF pads are in the fixture. | The pad at RFIN costs 2.6 dB of S11 at 1.4 GHz and the pad at LD 1 dB of S21. | Shunt feedback from LD to G, which adds the choke's tank to the input as a second resonator (RF path). |
| VCR would have to sit above VDD at ss with MRC at 2.5 um. | MRC at 100 uA/um with its body effect. | MRC widened to 20 um, VCR 1.31 to 1.41 V. |
| The whole circuit trims to code 15 at tt where the operating-point search gives 26 to 30. | The logic miscounted, not the analog side. The whole bench ran Gear with the default charge tolerance, which the lna_cal deck had already shown to flip flip-flops on a step across a CLK edge. | The whole bench takes the lna_cal deck's options (see Simulator settings of the whole bench). |
| The whole circuit trimmed to code 3 at ff_cold, with no room below for mismatch. | The DAC's fixed part of 73.5 LSB left too little current for the fast corner. | The fixed part went to 68.5 LSB, which moves every code up by about five (see DAC range). |
| In 5 of 32 mismatch runs the logic on transistors raised DONE after 25 to 36 cycles instead of 33. | On the first step after a CLK breakpoint (144 ps, CLK at 0.13 V, the buffered clock still at 0 V) the wait flip-flop's slave latch flipped, and the step was accepted. | reltol = 1e-4 in the whole bench. chgtol = 1e-17 C at the default reltol kept that case but lost DONE at ff_cold in 2 of 36 runs (see Simulator settings of the whole bench). Since the benches run lna_cal extracted from its routed layout, the default reltol with chgtol = 1e-16 C counts right and reltol is back at its default. |
| The model's gain was 3.8 to 5.9 dB high at 1.4 GHz. | A constant voltage gain has no band shape. | A tank of one resonator and one real pole, fitted to the core's S21 over the band (see Linearity and the behavioural model). |
| `make mismatch` gave a replica sigma of 1.95 % at tt, against 2.8 to 3.1 % inside the circuit. | The script ran bare ngspice, while signoff and the kit's start-up file run ngbehavior=hsa, which bins M1 and MR by finger width and changes the random stream. | The script writes the kit's start-up file into each run folder. In the same mode the two agree within 0.02 percentage points over 120 samples. |
| 3 of 32 mismatch samples trimmed outside 5 % (up to 9.6 %). | MR's single source resistor unit carried about 1.5 % of the replica's spread through its own mismatch. | RSR as 4 x 4 units: sigma 1.65 to 1.95 % over 200 samples a corner, all 32 sign-off samples within 5 %. |
| The whole bench read the gain 0.13 dB low with 50 ps time marks. | Gear damps the 1.05 GHz tone in the output network when steps reach 27 ps. | Time marks every 25 ps (0.04 dB low against a 6.6 ps reference). |
| The logic on transistors needed reltol = 1e-4 to count right, which doubled the whole run. | The kit's SPICE view of the cells has no junction or wire capacitance, so inner nodes of a flip-flop hold almost no charge and the truncation test does not see a latch flip on them. | The benches run lna_cal extracted from its routed layout, at the default reltol with chgtol = 1e-16 C (see Logic extracted from its routed layout). |
| Eleven ports of the routed lna_cal extracted open. | The flow puts each pin label at the middle of its pin shape, which reaches the die's edge beyond the drawn wire, and the extraction reads labels on drawn metal only. | layout/lna_cal_gds.py moves each label onto the drawn metal of its pin. The fault tests/faults/cal_labels_on_pins.patch keeps them where they were. |
| In one whole run (tt sample 4) cal_cycles read -5.3. | While VDD ramps with RST_N held low, DONE follows VDD until the reset takes hold near 1 V; over the 36 whole runs of the 36068c9 sign-off the routed logic let it peak at 0.50 to 1.04 V (0.41 to 0.57 V on the kit's SPICE view in the 16f8fa1 sign-off), and that run crossed VDD/2 at 0.28 us, so the bench took it for DONE. | The bench takes the first rise of DONE after the release. The datasheet gives DONE as valid once VDD is up. |
| The first CI run with the routed lna_cal would have failed its planted label fault. | The fault sat in signoff/lna.toml, whose kind (models) runs no DRC or LVS, so nothing could catch it there. | lna_cal's DRC, LVS and fault moved to signoff/lna_core.toml beside lna_core's; that run was stopped and the next one caught the fault. |
| The routed lna_cal failed Magic's licon.8a rule 24 times. | All 24 marks lie in the kit's clkdlybuf4s15_1, which the flow's hold repair chose. | flow/config.mk keeps the clkdlybuf4s15 cells out; the repair takes clkdlybuf4s25_1. |
