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
operating-point runs besides hand calculation.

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
     - Whole bench with Ls at Q = 15 and Q = 1000: not run yet.
   * - 4
     - MR's drain against X. MRC's drain sits at VMID while M2's sits near VDD, so DIBL
       moves MR's drain away from X and M1 ends 1.6 to 6.4 % high.
     - major
     - MRC is sized so that MR's drain sits within 5 mV of X with REP at VMID.
     - Operating point at the four corners with REP held at VMID: not run yet.
   * - 5
     - SAR truncation. Keeping a bit while the replica is weaker ends on the largest
       code below the target, an error of 0 to -1 LSB.
     - minor
     - A half-LSB unit in the DAC (see case 13 for when it is on).
     - Operating-point sweep of the 64 codes at each corner: not run yet.
   * - 6
     - Reset and bias wait. The MSB was strobed before the bias had settled, and a reset
       released near a CLK edge let flip-flops leave reset on different edges.
     - major
     - Two-stage reset synchroniser with asynchronous assertion, 32 cycles of bias wait,
       80 cycles in all.
     - Whole bench with RST_N released on a CLK edge at the four corners; startup bench
       with 1 us and 1 ms ramps at the four corners; logic testbench with the new counts.
       The release at the end of the ramp is not run yet.
   * - 7
     - Comparator offset and kickback on a REP node of 50 to 100 kohm and an undecoupled
       VMID, 0.5 to 0.8 % of bias on every decision.
     - minor
     - VMID decoupled by at least 2 pF, input pair sized for offset.
     - Strongarm bench with REP fed from its mirror and IREF stepped by 0.1 LSB: not run
       yet.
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
     - Not built yet (the core is not drawn); listed as pending.
   * - 11
     - Planted faults. The model is refitted from the same benches, so its figures can't
       catch a circuit slip, and a misplaced MR passes a mismatch run.
     - minor
     - The circuit fault that moves the model's figures names a transistor row; the
       layout fault is one that LVS sees.
     - Not built yet; the four faults are listed as pending.
   * - 12
     - The rows bound to the extracted core are met by the schematic core. The sparam and
       noise benches run lna_amp with the schematic of lna_core, so wiring capacitance at
       X and G would never reach the S21 or NF rows.
     - major
     - Once lna_core is drawn, sparam, noise and the model's NF comparison use its
       extracted netlist inside lna_amp at every corner. Until then their rows stay
       pending.
     - Not built yet; listed as pending.
   * - 13
     - A half-LSB unit that is always on only shifts the DAC's grid. With a reference 1 %
       high the search still ends one code low, an error of -0.92 % where +0.04 % was
       available.
     - major
     - The half-LSB unit is off during the search and switched on by DONE, in the
       whole circuit and in the small-signal benches' own search.
     - Whole bench (HALF follows DONE) and the small-signal benches' search; the code
       sweep at each corner is not run yet.
   * - 14
     - The crossings swapped only resistors. Slow transistors with low MIM capacitance
       move the second input resonance up while gm is low, and S11 at 0.7 GHz can pass
       -7 dB unseen.
     - major
     - The crossings add ss with low capacitors and ff with high capacitors, and run
       sparam and noise there as well as the bias benches.
     - Not run yet; listed as pending.
   * - 15
     - MRC's width is tuned at tt, so the trimmed core drifts with corner. MRC has
       0.59 V across it against 1.41 V on M2, and at L = 0.15 um the ff output
       conductance is large: the core ends +10.9 % at ff_cold (X at 0.410 V, MR's drain
       at 0.352 V) and -1.3 % at ss_hot. No single MRC width holds tt and ff_cold.
     - critical
     - Open. Either an amplifier that forces MR's drain to X through MRC's gate, with its
       own stability bench, or a longer L in M2 and MRC.
     - Whole bench at ff_cold in CI (trim_current row); trimmed-core operating points at
       the crossings: not run yet.
   * - 16
     - Random trim error at L = 0.15 um. MR's gm/ID is 15.5 at tt and 18.3 at ff_cold,
       so sigma is 2.7 to 3.2 %. A 60-sample run at tt put 5 samples outside 5 %, and
       8 samples at each of four corners miss with about 88 % probability.
     - critical
     - Open. L near 0.3 um in M1 and MR, or a larger replica at the same ratio, with the
       RF rows closed again in the sweep.
     - ``make mismatch`` (2.28 % at tt); whole bench with 8 samples at four corners.
   * - 17
     - S11 at the lower band edge has 0.09 dB of margin at tt and misses at ff_cold
       (-5.90 dB). A 150 fF pad takes tt to -6.06 dB, and no single retune of CL or Lg
       recovers ff_cold.
     - major
     - Open. The RF sweep gets ff_cold, the pad and the MIM bottom plate in its
       objective, aiming at 1 dB of margin.
     - sparam at four corners in CI; then on the extracted core.
   * - 18
     - MBC runs at 52 uA/um against M2's 100 uA/um, so XB sits 37 mV above X and MB runs
       4.4 % high. At the ff, high-resistor crossing the DAC then needs 1.34 times its
       nominal current against 1.305 available, and the code ends at 63.
     - minor
     - Open. MBC at M2's current density (2.5 to 3 um), or the DAC centred about 5 %
       higher.
     - Operating-point trim at the crossings: not run yet.
