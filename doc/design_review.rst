Design review
=============

Each row below is a failing case found by working concrete cases through the plan, with
only the requirements and the plan to hand. It gives the severity, what the design does
about the case, and the test or run that covers it. Where that run has not been made yet,
the row says so.

Rows 1 to 11 are from the round on the plan before any design work, and rows 12 to 14 from
a second reading of that plan. Rows 15 to 18 are from a round on the plan as the first cut
changed it: a cascode on MB, MRC at 3.5 um, the half-LSB unit switched by DONE, and a
preamp in front of the StrongARM latch. That round used the kit's models in short
operating-point runs besides hand calculation. Rows 19 to 26 are from a review of the
first cut that measured it with the kit's models, and rows 27 to 31 from a fresh reading
of the plan as that review changed it (rep_reg, the Rb bypass, REP's precharge, source
degeneration, the NB follower and the shorter calibration). Rows 32 to 36 are from a
review of the landed second cut that ran its sign-off on a clean clone and analysed its RF
limit, and rows 37 to 41 from one fresh reading of the plan as that review changed it
(shunt feedback Rf and Cf from LD to G).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Replica mismatch. The kit's geometry factor (1.40 at L = 0.15 um) and the
       comparison of MR with the mean of 16 units give sigma = 2.7 % at gm/ID = 12,
       so 3 sigma is 8.2 % against the 5 % trim row.
     - critical
     - M1's unit L is chosen in the RF sweep together with the RF rows, aiming at
       sigma of 1.5 % or less.
     - ``make mismatch``, 200 samples at tt and ss_hot: sigma 2.28 % and 2.26 %, above
       the 1.5 % aim at L = 0.15 um. Whole bench with 8 samples at the four corners in CI.
   * - 2
     - Match against gain and noise. A single series resonance with Cgs near 0.45 pF
       gives S11 of about -2 dB at the band edges, and a strong CL branch costs S21 and NF
       at 1.4 GHz.
     - critical
     - One schematic sweep of M1's width and L, M2's width, CL, Cin, the shunt MIM at
       RFIN and the board parts at tt and ss_hot, holding S11, S21 and NF together.
     - ``make sweep``, table in the design notes; sparam and noise at the four corners
       in CI. S11 misses at tt and ff_cold on the schematic and is listed as pending.
   * - 3
     - DC drop in Ls. Ls keeps its R at DC, so M1's source sits 1.3 to 1.6 mV above a
       replica whose source is on VSS, and M1 runs 1.3 to 1.9 % low.
     - major
     - The sources of MB and MR tap the LS pin beside M1's sources.
     - ``make trim``: Ls at Q = 15 against Q = 1000 moves the trimmed current by 0.03 %
       at most, with the same codes.
   * - 4
     - MR's drain against X. MRC's drain sits at VMID while M2's sits near VDD, so DIBL
       moves MR's drain away from X and M1 ends 1.6 to 6.4 % high.
     - major
     - MRC is sized so that MR's drain sits within 5 mV of X with REP at VMID.
     - Superseded by rep_reg (row 19); operating points after the trim in the design
       notes.
   * - 5
     - SAR truncation. Keeping a bit while the replica is weaker ends on the largest
       code below the target, an error of 0 to -1 LSB.
     - minor
     - A half-LSB unit in the DAC (see case 13 for when it is on).
     - ``make trim``: the 64 codes at each corner; the search keeps the code nearest
       4.0 mA, within 0.33 LSB.
   * - 6
     - Reset and bias wait. The MSB was strobed before the bias had settled, and a reset
       released near a CLK edge let flip-flops leave reset on different edges.
     - major
     - Two-stage reset synchroniser with asynchronous assertion; the wait is now 15 cycles,
       set from the start-up bench with the RF blocks (row 39), and DONE comes after 41.
     - Whole bench with RST_N released on a CLK edge at the four corners; startup bench
       with 1 us and 1 ms ramps at the four corners; logic testbench with the new counts.
       The release at the end of the ramp is not run yet. With mismatch the logic
       miscounted in 5 of 32 whole runs, listed in signoff/pending.
   * - 7
     - Comparator offset and kickback on a REP node of 50 to 100 kohm and an undecoupled
       VMID, 0.5 to 0.8 % of bias on every decision.
     - minor
     - VMID decoupled by at least 2 pF, input pair sized for offset.
     - ``make trim``, the strongarm deck: 0.1 LSB decided correctly from a settled slot at
       tt, ss_cold and ff_cold; the cases after a code step are row 28.
   * - 8
     - M1's gate lags NB through Rb and Cin + Cgs by about 0.6 us, while the loop senses
       MR at once.
     - minor
     - The whole bench reads the core current 30 cycles after DONE.
     - Whole bench prints the core current at DONE and 30 cycles later (3.978 and
       3.996 mA at tt).
   * - 9
     - CI time. About 1,500 devices over 14k time points cost near 6 minutes a run, and
       36 runs take about 30 minutes on 8 cores.
     - major
     - CLK stops once the core current is read, the tone lasts 20 ns, and circuit faults
       aim at short benches.
     - CPU time of each bench from a whole sign-off run, in the design notes.
   * - 10
     - No DRC or LVS. The locked configuration is of kind models, so a drawn core would
       never be checked.
     - major
     - A second locked configuration of kind analog for lna_core alone, added with the
       layout.
     - signoff/lna_core.toml: DRC and LVS of the drawn core in CI.
   * - 11
     - Planted faults. The model is refitted from the same benches, so its figures can't
       catch a circuit slip, and a misplaced MR passes a mismatch run.
     - minor
     - The circuit fault that moves the model's figures names a transistor row; the
       layout fault is one that LVS sees.
     - The four faults are [[fault]] entries in CI: LVS, the stability row, the nf_typical
       row (which also moves the model's NF by 0.22 dB) and the logic bench.
   * - 12
     - The rows bound to the extracted core are met by the schematic core. The sparam and
       noise benches run lna_amp with the schematic of lna_core, so wiring capacitance at
       X and G would never reach the S21 or NF rows.
     - major
     - Once lna_core is drawn, sparam, noise and the model's NF comparison use its
       extracted netlist inside lna_amp at every corner. Until then their rows stay
       pending.
     - sparam, noise, whole and model run the extracted lna_core at every corner in CI.
   * - 13
     - A half-LSB unit that is always on only shifts the DAC's grid. With a reference 1 %
       high the search still ends one code low, an error of -0.92 % where +0.04 % was
       available.
     - major
     - The half-LSB unit is off during the search and switched on by DONE, in the
       whole circuit and in the small-signal benches' own search.
     - Whole bench (HALF follows DONE) and the small-signal benches' search; the code
       sweep of ``make trim`` at each corner (half-LSB unit worth 0.51 to 0.55 LSB).
   * - 14
     - The crossings swapped only resistors. Slow transistors with low MIM capacitance
       move the second input resonance up while gm is low, and S11 at 0.7 GHz can pass
       -7 dB unseen.
     - major
     - The crossings add ss with low capacitors and ff with high capacitors, and run
       sparam and noise there as well as the bias benches.
     - Run once at the three crossings (design notes, Crossings): S11 -5.37 to -5.79 dB,
       as at the corners for the bond pads.
   * - 15
     - MRC's width is tuned at tt, so the trimmed core drifts with corner. MRC has
       0.59 V across it against 1.41 V on M2, and at L = 0.15 um the ff output
       conductance is large: the core ends +10.9 % at ff_cold (X at 0.410 V, MR's drain
       at 0.352 V) and -1.3 % at ss_hot. No single MRC width holds tt and ff_cold.
     - critical
     - rep_reg forces MR's drain to X through MRC's gate, with its loop on the stability
       bench (row 19).
     - Whole bench at ff_cold in CI (trim_current row); trimmed-core operating points at
       the crossings in the design notes.
   * - 16
     - Random trim error at L = 0.15 um. MR's gm/ID is 15.5 at tt and 18.3 at ff_cold,
       so sigma is 2.7 to 3.2 %. A 60-sample run at tt put 5 samples outside 5 %, and
       8 samples at each of four corners miss with about 88 % probability.
     - critical
     - Source degeneration (row 29) instead of a longer L, which the RF rows could not
       afford.
     - ``make mismatch`` at four corners (row 20); whole bench with 8 samples at four
       corners in CI.
   * - 17
     - S11 at the lower band edge has 0.09 dB of margin at tt and misses at ff_cold
       (-5.90 dB). A 150 fF pad takes tt to -6.06 dB, and no single retune of CL or Lg
       recovers ff_cold.
     - major
     - The RF sweep got ff_cold, the pads and the MIM bottom plate in its objective.
       No point met -7 dB with the pads (row 25).
     - sparam at four corners in CI; then on the extracted core.
   * - 18
     - MBC runs at 52 uA/um against M2's 100 uA/um, so XB sits 37 mV above X and MB runs
       4.4 % high. At the ff, high-resistor crossing the DAC then needs 1.34 times its
       nominal current against 1.305 available, and the code ends at 63.
     - minor
     - Open. MBC at M2's current density (2.5 to 3 um), or the DAC centred about 5 %
       higher.
     - Operating-point trim at the crossings: codes 12, 15 and 40 after the DAC change
       (row 30).
   * - 19
     - MR's drain against X, measured. At ff_cold without mismatch the trim ended at code 21
       with the core 11.3 % high, because MRC's VGS differed from M2's by 55 to 64 mV.
     - critical
     - rep_reg holds XR at X through MRC's gate, and MBC runs at M2's current density.
     - Operating points after the trim: abs(X - XR) of 0.08 to 0.38 mV at tt, ss_hot and two
       crossings, 1.54 mV at ff with high R and C, where rep_reg rails after HALF. Whole
       bench without mismatch: within 0.27, 0.21, 0.63 and 0.15 % at tt, ss_hot, ss_cold
       and ff_cold (design notes, Calibration timing and corners).
   * - 20
     - The replica's sigma against a fixed draw. At sigma = 2.3 % about 3 % of dies fall
       outside 5 %, so eight samples at four corners pass or fail by the draw.
     - critical
     - Sigma is traded against S21 in the RF sweep, and the share outside 5 % is recorded at
       each corner.
     - ``make mismatch``, 200 samples at each of the four corners, now with the kit's start-up
       file as signoff uses it: sigma 2.26 to 2.51 % with one source resistor for MR, and 1.65
       to 1.95 % (0 to 3 of 200 outside 5 %) with MR's resistor as 4 x 4 units. The aim of well
       under 1 % is not met at ff_cold (1.5 %). The sign-off of commit 8b7d2e8 trimmed all 32
       samples within 5 % (worst 4.77 %).
   * - 21
     - The logic on transistors miscounted at ff_cold in 6 of 8 samples.
     - major
     - The deck's charge tolerance, not the logic: Gear with chgtol = 1e-16 C in the lna_cal
       deck and the whole bench. 1e-15 C still gives 240 miscounts at ff_cold.
     - lna_cal alone at ff_cold in CI (row cal_logic_ff, 0 miscounts), and at ss_hot and the
       three crossings once; the whole bench at every corner with its samples in CI, where
       the logic still miscounted in 5 of 32 runs with mismatch. A rerun of one of them
       with reltol = 1e-4 counted correctly; with it in the whole bench the next sign-off
       counted 33 cycles in all 36 runs. chgtol = 1e-17 C at the default reltol lost DONE at
       ff_cold in 2 of 36 runs. The flips came from the kit's SPICE view of the cells, which
       has no junction or wire capacitance: the whole and lna_cal benches now run lna_cal
       extracted from its routed layout, at the default reltol with chgtol = 1e-16 C. The
       lna_cal bench at ff_cold then gave 0 miscounts, and nine whole runs at tt (with eight
       samples) counted 33 cycles each (design notes, Logic extracted from its routed layout).
   * - 22
     - S21 had 0.13 dB to spare at ss_hot before any layout.
     - major
     - The RF sweep aimed at 10.7 dB on the schematic at every corner and crossing.
     - Not met. With the bond pads S21 is 8.29 dB at ss_hot on the extracted core, and three
       recorded searches found no point holding 10 dB; s21 and core_s21 stand in
       signoff/pending.
   * - 23
     - Each M1 unit was one 50 um finger, about 330 ohm of gate resistance that no simulation
       saw.
     - major
     - Units of ten 5 um fingers, and their gate resistance (4.3 ohm in all) as an explicit
       resistor in the decks.
     - noise at tt and ss_hot with the resistor shorted: it costs 0.09 to 0.10 dB of the band's
       worst NF. LVS of lna_core matches the finger count.
   * - 24
     - CI time: 90 of 120 minutes with the schematic alone.
     - major
     - A shorter calibration (8-cycle wait, 4-cycle slots, DONE after 33 cycles), the current
       read 0.5 us after DONE, a 10 ns largest step.
     - Whole bench at tt: 10 min 43 s alone for the first cut, 3 min 55 s for this cut with
       eight other runs beside it; reference runs with a 1 ns step at ff_cold and
       ss_cold (same code, current within 0.003 %). Each bench's CI time in the design
       notes.
   * - 25
     - S11 at 0.7 GHz missed at tt and ff_cold with no pad, and a real die adds one at RFIN, LS
       and LD.
     - major
     - 150 fF pads in every fixture, and the RF sweep aimed at -8 dB with them.
     - Not met: -5.61 dB at tt and -5.84 dB worst on the extracted core at the four corners,
       -5.37 dB at the fast hot crossing; s11 stands in signoff/pending.
   * - 26
     - The bias reference is a loop whose stability was not shown, and rep_reg adds a second
       one.
     - minor
     - A locked stability row and a bench that breaks each loop at one point.
     - stability at the four corners in CI (worst 64.8 degrees at ss_hot) and at the three
       crossings (65.2 to 74.6 degrees).
   * - 27
     - M1's gate lags NB through Rb and Cin + Cgs, so short slots decide on an unsettled M1.
     - critical
     - An NMOS switch bypasses Rb during the search and opens one cycle after DONE.
     - The whole circuit's code equals the small-signal benches' search at tt (26) and ss_hot
       (45) without mismatch. The strongarm deck of ``make trim`` shows G still 7 mV behind
       NB at the strobe after a 16-code step at ss_cold, and wrong decisions of 0.1 LSB
       there (row 28).
   * - 28
     - REP and rep_reg do not recover within a slot after a decision that railed them.
     - critical
     - REP is precharged from its own divider at the start of each slot.
     - ``make trim``: 0.1 LSB is decided correctly after a settled slot and after one
       railed the same way, but wrongly after a 16-code step or a slot railed the other
       way in 4 of 10 slots at ss_cold and 1 at ff_cold, through M1's gate lag (row 27).
       Listed in signoff/pending as comparator_after_step.
   * - 29
     - The trim's random part does not close at 2.3 to 3 % sigma.
     - critical
     - Source degeneration by 18 unit resistors (30 mV at 250 uA) with a 72 pF bypass MIM.
     - ``make mismatch`` at four corners (row 20). The drop stayed at 30 mV, because more gives
       K below 1 under the band.
   * - 30
     - MB's drain could not sit at X, and at ff, 1.71 V and 85 C the code ran out.
     - major
     - An NMOS follower drives NB from the DAC node, and the DAC's fixed part is 68.5 LSB.
     - Trimmed codes 31, 50, 50 and 8 at the four corners and 12, 15 and 40 at the crossings
       (sparam's search); stability of the follower at every corner.
   * - 31
     - The tone needs about 20 points a period, and a reference run comparing only code and
       current would not see a coarse tone.
     - major
     - The time marks every 50 ps during the tone stay, and the reference run compares gain_db
       too.
     - Reference runs at ff_cold and ss_cold: gain equal to 0.001 dB; the CI log's times in the
       design notes.
   * - 32
     - The RF rows miss on the extracted core with the 150 fF pads (S11 -5.62 dB, S21 8.28 dB,
       NF 4.19 dB at ss_hot). Each port has one resonator, which reaches about -4.8 dB of S11
       against a lossless bound of -15.7 dB, and the output L-section peaks the gain at
       1.05 GHz.
     - critical
     - Shunt feedback Rf (res_high_po, 2.5 kohm) and Cf (5.3 pF MIM) from LD to G inside
       lna_core, with Lg, Ls, the choke, Cin and Cout set again.
     - sparam and noise at the four corners on the extracted core: S11 -8.66 dB or better,
       S21 11.08 dB or more, NF 2.79 dB at worst and 2.23 dB at tt, K 1.18 or more (design
       notes, RF path with shunt feedback). ``make sweep`` prints the bound.
   * - 33
     - Extraction costs more than the schematic's wire loads foresee (0.45 dB of S11, up to
       0.87 dB of S21, 0.4 dB of NF), so a point tuned on the schematic misses once drawn.
     - major
     - The point was set by a search on the extracted core, with Rf and Cf drawn west of the
       matrix on metal4 and the LD-to-G loop clear of the G bus.
     - The same runs; core_s21 in signoff/lna_core.toml.
   * - 34
     - K of the first feedback point is 1.19 to 1.23, and a choke 10 % low puts S11 at
       ff_cold on its limit.
     - major
     - K of 1.3 was the aim and was not reached (1.18 to 1.27, least below the band and at
       1.78 GHz at ss_cold). Every row is held with the board parts off their values.
     - ``make tolerance`` at tt and ss_hot with the choke and Lg at +-10 % and Ls at +-20 %:
       every RF row, K above 1 and the stability row hold (worst S11 -7.93 dB, S21 11.81 dB,
       K 1.180).
   * - 35
     - At the fast hot low-supply crossing the mid-band gain is 2.3 dB below the other
       corners, cause not found.
     - major
     - Fast devices when hot give M1's short fingers a high output conductance, which
       takes M1's current from M2's source. M2 is 8 x 9.3 um, so gm2 stays well above it,
       and VCAS's decoupling is 1 pF, which keeps K above 1 at the slow cold low-R crossing.
     - signoff/lna_crossings.toml in CI: the RF rows at five crossings and S21 with a held
       code (10.86 and 10.70 dB worst). Design notes, Gain at the fast hot crossings.
   * - 36
     - The trimmed current sits low on average with mismatch (the same eight seeds 1.1 to
       1.6 % low at every corner, a second draw 2.7 to 4.4 % low).
     - major
     - No systematic term: over 200 static trims a corner the mean error is +0.07 to
       +0.33 %, within 0.4 to 1.8 standard errors of zero, and the replica ratio, which
       carries the spread, has no mean. Both draws were draws: over 25 blocks of eight
       seeds the means at tt run from -1.37 to +1.20 %. The study found instead that 2 to
       10 of 200 dies a corner end outside 5 % on the extracted core and that the code's
       spread does not fit the DAC; both are listed in signoff/pending (trim_yield,
       dac_range).
     - make trim_mismatch (scripts/trim_mismatch.py, 200 seeds at each corner on the
       extracted core), compared sample by sample with the whole bench's eight samples
       of the last sign-off run. Design notes, Trim accuracy.
   * - 37
     - At the first feedback point CL (0.22 pF) no longer gives the second input resonance.
     - major
     - CL stays at 0.84 pF and Rf supplies the rest of the low-edge match.
     - Removing CL costs 2.0 dB of S11 at 0.7 GHz at tt, 2.6 dB at ss_hot and 1.4 dB at
       ff_cold on the extracted core; the trade at 0.46, 0.84 and 1.6 pF is in the design
       notes.
   * - 38
     - The Rf loop is shown only by K and Delta, which assume no right-half-plane poles, and
       Cf adds to NB's load while the bypass is closed.
     - major
     - The stability bench breaks the Rf loop with a probe in series with Cf and prints its
       peak and gain margin. The follower's loop is broken with the bypass open and closed.
     - Stability at the four corners: the Rf loop peaks at -2.59 dB at most (ff_cold) with a
       gain margin of 20.4 dB or more, and the worst phase margin is 58.9 degrees (follower,
       bypass closed, ff_cold). ``make tolerance`` with the choke at +-10 %.
   * - 39
     - At power-up Cf couples the ramp into G, which settles through Rb and 22 pF, and the
       bypass switch conducts weakly at ss_cold.
     - major
     - The bypass switch is 10 um wide (2.65 kohm at ss_cold instead of 72 kohm), so G
       follows NB while the bypass is closed. The start-up bench drives LD through the
       choke and measures G's settling to NB, and lna_cal's bias wait is twice the slowest
       (0.772 us at the slow cold low-R crossing): 15 cycles, DONE after 41. Cf moves G by
       only about 24 mV before MBYP conducts; G's large excursion is its lag behind NB
       when the reference starts.
     - The start-up bench at the four corners, three crossings and eight samples at
       ss_cold; the 36 whole runs of the clean-clone sign-off of commit 6bd11c4, where at
       the end of the wait G is within 0.1 uV of NB and the core current steady to
       0.0003 %. The rows gate_settle and bias_settled of signoff/lna.toml hold both.
   * - 40
     - Rf's noise is under-booked at Rs/Rf.
     - minor
     - Budget corrected from .noise.
     - At 1.4 GHz and ss_hot Rf adds 0.131 to a noise factor of 1.90 (0.31 dB), from the
       device contributions of the extracted core's noise deck.
   * - 41
     - The third harmonic at 3.15 GHz sees another output network and loop than the in-band
       product, so IIP3 from HD3 at RFOUT reads about 2.4 dB high.
     - minor
     - a3 from M2's drain current with its third harmonic referred back to M1's channel at
       3f and forward at f by an AC transfer of a current across M1. Removing the output
       network by holding LD at DC also removed the Rf loop and put IIP3 3.2 to 4.7 dB
       below the transistors, so it was not used.
     - The model bench at the four corners, and once outside CI a two-tone run on the
       transistors at 1.05 and 1.06 GHz: the model moved from +0.77, +2.87, +1.83 and
       -0.48 dB against the transistors (tt, ss_hot, ss_cold, ff_cold) to +0.27, +1.39,
       +0.51 and +0.61 dB. Design notes, Linearity and the behavioural model.
