Design review
=============

Each row below is a failing case found by working concrete cases through the plan, with
only the requirements and the plan to hand. It gives the severity, what the design does
about the case, and the test or run that covers it. Where that run has not been made yet,
the row says so.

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
     - ``make mismatch``, 200 samples at tt and ss_hot; then the whole bench with
       8 samples at the four corners.
   * - 2
     - Match against gain and noise. A single series resonance with Cgs near 0.45 pF
       gives S11 of about -2 dB at the band edges, and a strong CL branch costs S21 and NF
       at 1.4 GHz.
     - critical
     - One schematic sweep of M1's width and L, M2's width, CL, Cin, the shunt MIM at
       RFIN and the board parts at tt and ss_hot, holding S11, S21 and NF together.
     - ``make sweep``, table in the design notes; sparam and noise at the four corners
       in CI.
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
     - Whole bench with RST_N released on a CLK edge; startup bench with 1 us and 1 ms
       ramps.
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
     - Whole bench prints the core current at DONE and 30 cycles later.
   * - 9
     - CI time. About 1,500 devices over 14k time points cost near 6 minutes a run, and
       36 runs take about 30 minutes on 8 cores.
     - major
     - CLK stops once the core current is read, the tone lasts 20 ns, and circuit faults
       aim at short benches.
     - CPU time of each bench from the CI log, in the design notes.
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
     - Whole bench (HALF follows DONE); code sweep at each corner: not run yet.
   * - 14
     - The crossings swapped only resistors. Slow transistors with low MIM capacitance
       move the second input resonance up while gm is low, and S11 at 0.7 GHz can pass
       -7 dB unseen.
     - major
     - The crossings add ss with low capacitors and ff with high capacitors, and run
       sparam and noise there as well as the bias benches.
     - Not run yet; listed as pending.
