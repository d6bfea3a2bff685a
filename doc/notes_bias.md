# Bias and trim

## Reference (bias_ref)

The bias starts from a self-biased VGS/R loop. The sense device M1 (nfet_01v8_lvt, 2.25/4 um) sits with its gate on top of R1 (res_high_po, 1 x 268 um), so the loop settles where I·R1 equals VGS of M1, about 9.5 uA and 0.82 V at tt. M1 runs at about 17 uA per square, just above its zero-temperature-coefficient point, where VGS rises by about 2% from -20 to 85 C. That small positive slope offsets part of the resistor's own temperature coefficient (+5.6% over the range in the kit's model).

The follower M2 closes the loop. We use the native nfet_03v3_nvt there because a 1.8 V device with 0.8 V of source bias needs about 0.65 V of VGS. That leaves M5 only 0.27 V of VSD at ss_cold, and its copy then runs 10% low. With the native device, sense_drain sits within 0.2 V of loop_gate, so M5 and M6 see nearly the same VSD. C1 (200 fF MIM) on sense_drain sets the loop's dominant pole.

The start-up is a weak pull-up M7 (pfet_01v8, 0.42/20 um) on node start, which M8 pulls low as soon as sense_gate rises. While the loop is dead, start is high and M9 drags loop_gate down, which turns on the top mirror and lifts sense_gate. In the running state start sits at 10 mV and M9 carries no current. An operating point started from the zero state (loop_gate at VDD, sense_gate and sense_drain at 0 V) lands in the running state at tt, ss_hot, ss_cold and at ff with low resistors, 1.89 V and 85 C.

The DAC's gate lines come from two copies of M1. M3 sinks its current from a diode of four DAC units with their cascodes, so PB carries exactly four LSB of current and the unit mirrors in the DAC see the same VSD as the diode. M4 (half of M1) feeds the long diode M10, which sets PC so that the unit mirrors run at 0.35 to 0.42 V of VSD.

VCAS is a diode-connected nfet_01v8 (M12, 0.6/0.15 um) carrying 9.5 uA on top of R2 (res_high_po, 1 x 166 um). The drop on R2 is I·R2 = VGS(M1)·R2/R1, about 0.48 to 0.50 V at every corner, and M12 adds the VGS of M2 at its own current density (16 uA per um of width at L = 0.15 um). Note that M12 must follow M2's final density. If M2 ends at 80/0.15 um for 4 mA (50 uA/um), M12 needs more current or the same density by a longer L, because the width for 9.5 uA would fall below the kit's minimum.

The whole of bias_ref draws 42.5 uA at tt (36 uA at ss_hot, 51 uA at ff_cold).

## Current DAC (trim_dac)

Every current cell is a unit of a pfet_01v8_lvt mirror (2/2 um, gate PB) under a pfet_01v8_lvt cascode (4/0.5 um), both repeated as instances. The fixed part is 73 units plus a half unit (1/2 um mirror, 2/0.5 um cascode) with cascode gates on PC, so it gives 73.5 LSB. B0 to B5 switch 1 to 32 units and HALF switches one half unit, which gives I(NB) = LSB · (73.5 + code + 0.5·HALF). With PB made from four units, one LSB is a quarter of the reference current, 2.385 uA at tt.

A unit is switched at its cascode gate. A local inverter drives a transmission gate from PC to the cascode gate and a pull-up to VDD, so a unit is either a normal cascode or fully off. The switches carry no DC current and add no error to the unit ratio. The inverters, pass gates and pull-ups are minimum-length pfet_01v8 and nfet_01v8.

The cascoded DAC keeps its current to within 1% down to VDD - NB = 0.45 V at ss_cold (full scale, NB forced by a source), and loses 0.75% at VDD - NB = 0.5 V (run: plain ngspice DC sweep of NB on the netlisted bias_ref and trim_dac at ss_cold). At the other three corners the 1% point sits at 0.51 to 0.52 V. NB itself sits at 0.74 to 0.88 V with one M1 unit as the diode, which leaves at least 0.83 V.

## IREF mirror and VMID (trim_sense)

The current that the bench sinks from IREF flows through ten cascodes (pfet_01v8_lvt, 20/0.5 um) and R1 (res_high_po, 2 x 7 um) into the mirror gate of ten 20/2 um devices. The drop on R1, about 0.33 V at 250 uA, is what the mirror devices get as VSD, so one diode biases both the mirror and its cascodes (a wide-swing cascode). The output copy is identical and drives REP. VMID comes from two equal res_high_po halves (1 x 150 um, about 49 kohm each), which draw 18.5 uA at tt.

| Corner | I(REP)/I(IREF) at REP = VMID | REP upper edge (1% drop) | VMID | IREF pin |
|---|---|---|---|---|
| tt | 1.0006 | 1.314 V | 0.900 V | 0.68 V |
| ss_hot | 1.0005 | 1.194 V | 0.855 V | 0.54 V |
| ss_cold | 0.9997 | 1.263 V | 0.855 V | 0.42 V |
| ff_cold | 1.0011 | 1.425 V | 0.945 V | 0.83 V |

Run: plain ngspice DC sweep of REP on the netlisted trim_sense with 250 uA sunk from IREF. The lower edge of the window belongs to the replica (X plus the saturation voltage of MRC), so it is checked with lna_core.

## Results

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

## Known misses

The untrimmed spread misses its aim of -12% to +16% at the corners (we get -13.8% to +19.3%) and of ±20% at the crossings (-18.5% to +25.0%). The cause is the resistor. The kit moves res_high_po by ±14% between its corners, and a VGS/R loop turns that into more than ±14% of current, because VGS of M1 itself grows with the current (the loop's sensitivity to R is about 1/(1 - dlnVGS/dlnI), or 1.33, here). With nominal resistors the device corners stay within ±1.6%, so the pairing of slow devices with high resistors works, but it cannot cancel a resistor error that large. We did not find a fix within a VGS/R reference on res_high_po. The DAC still reaches 250 uA everywhere, with the needed code between 10 and 56.
