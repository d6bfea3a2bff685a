## RF path

The core is 16 unit nfet_01v8 cells of 50/0.15 um for M1, a cascode M2 of 40 um in eight parts, and a 1 pF MIM (CL) from X to VSS. M2 is kept small on purpose, because its low gm2 makes the Miller branch of CL strong enough to add the second input resonance near the lower band edge. The board values and the device sizes come from one schematic sweep at tt and ss_hot (`make sweep`, table in build/sweep/table.md). The sweep trims the core to 4.0 mA with a bench current into NB and sets VCAS so that X sits at 0.5 V, as the SAR and bias_ref will do in the full circuit.

| Part | Value | Where |
|---|---|---|
| M1 | 16 x nfet_01v8 W=50 L=0.15 | lna_core |
| M2 | 8 x nfet_01v8 W=5 L=0.15 | lna_core |
| MB | 2 x nfet_01v8 W=25 L=0.15 | lna_core |
| MR, MRC | W=50 L=0.15, W=4 L=0.15 | lna_core |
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

Figures from `make sweep` at the chosen point, schematic with estimated wire loads. The same figures come out of the xschem netlists of lna_core and rf_io to the last digit.

| Corner | S11 max (dB) | S21 min (dB) | NF max (dB) | K min | Delta max |
|---|---|---|---|---|---|
| tt | -7.03 | 11.12 | 3.09 | 3.41 | 0.987 |
| ss_hot | -8.01 | 10.15 | 3.91 | 4.80 | 0.986 |
| ss_cold | -8.12 | 11.03 | 2.83 | 4.07 | 0.985 |
| ff_cold | -5.81 | 12.28 | 2.39 | 2.26 | 0.988 |

The worst points are S11 at 0.7 GHz and S21 and NF at 1.4 GHz. The margins at tt and ss_hot are a few hundredths of a dB, so pads and extracted wiring will push S11 at 0.7 GHz and S21 at 1.4 GHz over their limits unless the input network gets more room. K and Delta are taken from 0.1 to 10 GHz. Delta stays near 0.99 at the low end of that range, where both ports are almost fully reflective.

### Trade of the unit length

A longer unit L lowers gm/ID in MR and the kit's mismatch geometry factor, and lowers M1's fT. The geometry factor of nfet_01v8 is (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999), which gives 1.39 at 50/0.15 and 1.19 at 50/0.3. At L = 0.3 um the sigma target is in reach (1.48% at 70/0.3 in the coarse grid), but no point at L = 0.2 um or above meets S11, S21 and NF together. The 0.7 GHz match and the 1.4 GHz gain are the rows it costs. We therefore chose L = 0.15 um and left the replica sigma above its target.

### Rows not met

| Row | Best figure | Run |
|---|---|---|
| S11 at ff_cold | -5.81 dB at 0.7 GHz (limit -7 dB) | `make sweep`, chosen point |
| Replica sigma at 50/0.15 | 2.44% at tt, 2.38% at ss_hot (target 1.5%) | `make mismatch` |
| Replica sigma, any point that meets the RF rows | 2.48% (formula) | `make sweep` |
| MR drain against X | -36 to +30 mV over the corners (target 5 mV) | `make sweep`, chosen point |

The MR drain is off because M2 runs at a large overdrive (VCAS of 1.46 to 1.67 V) to keep gm2 low, so MRC at REP = VMID sits close to the edge of saturation. Its drain moves with corner while M2's does not. A longer M2 and MRC, or a wider M2 with a weaker CL branch, would shrink the spread.

### Replica mismatch

`make mismatch` runs 200 operating points of I(M1)/(16 I(MR)) at tt and ss_hot with the combined library's continuous models, MC_MM_SWITCH=1 and `.option seed` from 1 to 200. REP is held at VMID by a bench source. A probe first checks that seeds 1 and 2 differ and that seed 1 repeats.

| Corner | Mean ratio | Sigma (%) | MR drain - X (mV) |
|---|---|---|---|
| tt | 0.9927 | 2.44 | 6.6 |
| ss_hot | 0.9815 | 2.38 | 25.7 |

The mean offset at ss_hot (-1.9%) comes from the MR drain error above and adds to the trim error.
