# Dynamic range

The dynamic range at the 2.5 MHz setting is the full scale at 1% THD of a 500 kHz input over the output noise from 10 kHz to the cutoff. The dr bench prints both, the THD at each input amplitude (thd_2u_pct to thd_13u_pct, peak input current per side), and the integrated noise split by device class from a `.noise` summary (noise_pmos_source_pct, noise_triode_pct, noise_cascode_pct, noise_rest_pct). A device's own line in the summary does not equal the sum of its source lines for the kit's compiled MOS models, so the bench sums each device's source lines and checks that the classes add up to the total within 2%.

## Budget at ss_hot

At 1.08 V and 85 C the 2.5 MHz setting needs about 0.22 V of triode VDS. With the node at vref plus 0.2 V of swing, the PMOS source and its cascode share what is left above the node, and the gain stack needs both saturated there (see the note on the gain stack). The PMOS sources carry two thirds of the noise power, so the lever with the largest share is a PMOS source with less gm per microamp, and it is the one that the headroom forbids. Impedance scaling and the cascode's inversion level fit, and together they are worth about 2.3 dB, against the 7.8 dB that the row needs at tt.

## Baseline

| corner | full scale | noise, 10 kHz to fc | dr_db | PMOS sources | triode | cascodes | rest |
|---|---|---|---|---|---|---|---|
| tt | 9.67 uA rms | 23.9 nA | 52.2 dB | 66.2% | 25.9% | 3.4% | 4.5% |
| ss_hot | 8.45 uA rms | 24.7 nA | 50.7 dB | 67.1% | 27.2% | 1.6% | 4.1% |

These come from `signoff sim signoff/lpf.toml dr --schematic` on 2026-12-23, on the revision with the replica-pair tuning map and the regulated gain stack, before the common-mode load on int1. The first cut had 50.6 dB at tt and 48.5 dB at ss_hot.

| input, peak per side | 2 uA | 4 uA | 6 uA | 8 uA | 11 uA | 15 uA | 20 uA |
|---|---|---|---|---|---|---|---|
| THD at tt | 0.045% | 0.20% | 0.50% | 1.08% | 3.3% | 12.0% | 22.8% |

The bench now stops at 13 uA. At ss_cold the transients at 15 and 20 uA, about twice the full scale, stopped with "timestep too small" (note on the operating point), so the bench printed no figure there, and at ff_cold one transient stopped in the same way. With 2, 4, 6, 8, 11 and 13 uA the 1% point lies between two amplitudes run, below 11 uA, at tt, ss_cold and ff_cold (ss_hot, whose full scale is the lowest, was not run with this list), and the bench gives 52.5 dB at ss_cold (full scale 9.01 uA rms, 21.3 nA of noise) and 50.9 dB at ff_cold (7.80 uA rms, 22.2 nA), where the 1% point lies between 6 and 8 uA (`signoff sim signoff/lpf.toml dr --corner CORNER --samples 0`, 2026-12-23, int3 extracted).

The clean-clone sign-off run of b5c9272 (2026-12-24) put the 1% point between 8 and 11 uA at tt and between 6 and 8 uA at the other three corners, so the bench now runs 4, 6, 8 and 11 uA only, which saves two of its six transients. The 2 uA point showed the square law of the THD, which the 4 and 6 uA points still show.

## Attempts

Attempts 1 to 3 were made on a scratch copy of the cells and run with the same benches at the corner named, on 2026-12-23. Attempt 4 is the product's circuit.

**1. PMOS sources with less gm per microamp.** Every PMOS source finger (cells, replicas and negres copies) went from L = 2 um to 3 um at the same width, and the vbpc diode from 0.8 um to 1.2 um to keep its quarter ratio. At ss_hot the integ bench fell from 43.4 to 36.8 dB at the end with the highest cutoff, because the source leaves saturation there, and at tt the tune bench's highest cutoff fell from 3.60 to 2.15 MHz, so the 2.5 MHz setting could not be found and no dynamic range was measured. Not kept.

**2. Impedance scaling by 1.5.** The node weights went from 3, 5, 4, 4, 4 fingers to 5, 8, 6, 6, 6 (the output stage to 6, the common-mode loads to 3), each capacitor's area by the same ratio and each lead resistor down by it. Power at tt rose from 0.60 to 0.89 mW. At tt the full scale rose to 14.5 uA rms and the noise to 29.0 nA, and dr_db rose from 52.2 to 54.0 dB. Not kept in this revision, because the test oscillator's negative conductance and the int3 layout (six fingers) have to follow it, and the row stays short by 6 dB either way.

**3. Lower NMOS cascode twice as wide.** Every lower cascode finger went from 2 um to 4 um, in the cells and the replicas, to lower its inversion level and so the third-order term of the degenerated branch. At tt the full scale rose from 9.67 to 10.2 uA rms, the noise stayed at 23.9 nA, and dr_db rose from 52.2 to 52.6 dB. Not kept, because the 0.5 dB is within what the next layout's parasitics can take and the extra gate capacitance adds excess phase.

**4. Longer PMOS cascode and an even finger set.** Every unit PMOS cascode went from 3.2u/1u to 6.4u/2u a finger, for the gain of the loaded int3 (see the note on the gain stack), and the node weights went from 3, 5, 4, 4, 4 fingers to 4, 6, 6, 6, 6, an even count a node, with the output stage at 6 and both common-mode loads at 2 fingers a device (0.5 g on int1, 0.33 g on int5). Each capacitor scaled with its node's weight, net of the node's parasitics, which a scratch deck measured at tt with each node's own and incoming branches (0.45, 0.20, 0.19, 0.20 and 0.23 pF across the pairs a1 to a5, a1 with the source, against 0.42, 0.15, 0.12, 0.13 and 0.16 pF before). Each lead resistor kept its time constant, and negres's tail and linear loss follow int1's weight. Power at tt rose from 0.72 to 0.91 mW. The figures below come from `signoff sim signoff/lpf.toml dr --corner tt --schematic --samples 0` on 2026-12-24, before on revision 4f44f0b.

| set | power, tt | full scale | noise | dr_db | PMOS sources | triode | cascodes | rest |
|---|---|---|---|---|---|---|---|---|
| 3, 5, 4, 4, 4, before | 0.72 mW | 9.99 uA rms | 23.6 nA | 52.5 dB | 66.2% | 26.0% | 3.4% | 4.5% |
| 4, 6, 6, 6, 6, kept | 0.91 mW | 12.8 uA rms | 27.7 nA | 53.3 dB | 66.8% | 26.2% | 3.4% | 3.6% |
| 4, 8, 6, 6, 6 | 0.96 mW | 13.8 uA rms | 28.7 nA | 53.6 dB | 67.0% | 26.2% | 3.4% | 3.5% |

| input, peak per side | 4 uA | 6 uA | 8 uA | 11 uA |
|---|---|---|---|---|
| THD, 3, 5, 4, 4, 4 | 0.19% | 0.46% | 0.98% | 3.05% |
| THD, 4, 6, 6, 6, 6 | 0.099% | 0.24% | 0.47% | 1.26% |
| THD, 4, 8, 6, 6, 6 | 0.098% | 0.24% | 0.45% | 1.00% |

The full scale rose by 1.28 times where the weights rose by 1.2 to 1.5, so a2, scaled least, reaches the 1% point first again, as it did in the first cut. int2 at 8 fingers relieves it and gives 0.3 dB more, but its second branch adds two fingers to the 24 that drain a3, which takes the loaded int3 gain at ss_hot from 40.3 to 39.6 dB, below the 40 dB aimed at, and leaves 4% of the 1 mW row at tt. 4, 6, 6, 6, 6 was kept.

## Result

The row stays unmet. The best recorded figure is 54.0 dB at tt (attempt 2, at 0.89 mW, on the earlier ladder), and the product's figure is 53.3 dB at tt on the schematic (attempt 4). With int3 extracted at six fingers the sign-off run of f4286b0 (2026-12-24) gives 53.3, 53.4, 50.2 and 51.8 dB at tt, ss_cold, ss_hot and ff_cold. Closing 7 dB within 1 mW would need a branch with much less noise per unit of g than a cascoded PMOS current source, which this architecture does not have.
