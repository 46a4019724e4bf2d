# Bad inputs and crossings

These runs stay outside CI. Their benches and corners are in benches/outside.toml, and `make recovery` and `make crossings` run them.

## Recovery from bad inputs

The recovery bench holds the filter at the 2.5 MHz setting with a 2 uA, 500 kHz tone, applies each bad input from 30 to 50 us, and compares the output with an undisturbed run on the same time grid. The figure is the time after the bad input ends until the output stays within 1% of the tone's peak of the undisturbed run. The limit is 50 us.

| bad input, 20 us long | 2026-12-23, first whole-circuit revision | 2026-12-23, replica-pair map and regulated stacks | 2026-12-24, revision 5421bc3 |
|---|---|---|---|
| vctrl at 0 V | 3.5 us | 8.5 us | 16.3 us |
| vctrl at vdd | 0.8 us | 9.2 us | 12.5 us |
| ten times the full-scale input (107 uA peak a side) | 4.4 us | 4.9 us | transient stopped at 32.98 us, then 8.5 us on a 2 ns step (below) |
| test_en raised | 3.1 us | 3.5 us | 3.1 us |

Every column is `make recovery` at tt. The first two were made on 2026-12-23 on earlier circuits, the second with int3 extracted before its lead resistor was lengthened. The third was made on 2026-12-24 at revision 5421bc3, whose circuit is that of 0855baf and whose benches take their first operating point at vctrl = 1.0 V. The run took 11 minutes, with the control voltage found at 0.1407 V.

Both vctrl cases stay within the 50 us limit, but the return after vctrl at 0 V now takes about twice as long as on the revision before. The return after a vctrl step is set by the bias loop and its step converter, which carry 32 pF on vcas and 5 pF in the present circuit, against 8 pF and 5 pF in the revision before. The longer return was not traced further.

The overdrive case gave no figure. Its transient stopped with "timestep too small" at node inp, 2.98 us after the 107 uA burst began, so the bench stopped and its script printed nothing. The figures of the other three cases were read from the same run's data files with the bench's own settling measure. The dr bench met the same stop with inputs of about twice the full scale at ss_cold (note on the dynamic range). The bench now runs the overdrive case on a 2 ns maximum step, with its output still written on the 10 ns grid of the reference. A scratch copy of the same run's deck with that change and the overdrive case alone finished in about 13 minutes (2026-12-24; a 10 ns step with reltol = 1e-3 and one with the trapezoidal method stopped as before), and the bench's settling measure on its output against that run's reference gives 8.5 us. The other three cases keep the 10 ns step. The whole `make recovery` was not run again after the change.

## Crossings

`make crossings` runs each block's shortest bench, and the channels bench, at three crossings that the specification's ranges allow beyond the sign-off corners: ff_hot_lv (ff, 1.08 V, 85 C, best-case passives), ss_hot_pb (ss, 1.08 V, 85 C, best-case passives) and ff_cold_pw (ff, 1.32 V, -40 C, worst-case passives). Slow and cold is the sign-off corner ss_cold. The figures below come from `make crossings` on revision f4286b0 (2026-12-24), with the ladder at 4, 6, 6, 6, 6 fingers, the 6.4u/2u PMOS cascodes and int3 extracted at six fingers. The run took 22 minutes with three runs at a time and a sign-off run beside it.

| figure | ff_hot_lv | ss_hot_pb | ff_cold_pw | row |
|---|---|---|---|---|
| lowest / highest cutoff | 0.374 / 4.11 MHz | 0.363 / 3.80 MHz | 0.342 / 3.48 MHz | met |
| ripple, 0.51 / 0.87 / 2.5 MHz | 0.74 / 0.95 / 1.21 dB | 0.83 / 0.91 / 0.97 dB | 0.74 / 0.80 / 1.00 dB | met |
| attenuation at 2 fc, lowest | 45.1 dB | 45.2 dB | 45.3 dB | met |
| DC gain, 0.51 / 0.87 / 2.5 MHz | -1.38 / -0.86 / -0.34 dB | -1.55 / -0.98 / -0.52 dB | -1.08 / -0.66 / -0.24 dB | no row |
| int3 alone, lowest / highest cutoff / 2.5 MHz | 43.1 / 49.3 / 51.4 dB | 46.4 / 64.8 / 45.8 dB | 53.2 / 65.1 / 63.5 dB | met |
| int3 loaded, lowest / highest cutoff / 2.5 MHz | 37.8 / 43.3 / 45.6 dB | 40.5 / 58.8 / 39.7 dB | 47.9 / 59.3 / 57.7 dB | met |
| start-up settling, worst case | 50 us (test_en high, a3) | 12.8 us | 3.6 us | missed at ff_hot_lv; listed |
| bias loop margin, vctrl 0.1 / 1.0 V | 117.2 / 124.6 deg | 111.4 / 121.2 deg | 103.2 / 39.0 deg | missed at ff_cold_pw; listed |
| bias loop DC gain, vctrl 0.1 / 2.5 MHz / 1.0 V | 33.8 / 37.7 / 34.1 dB | 32.2 / 37.5 / 46.1 dB | 51.9 / 53.8 / 62.3 dB | missed at two crossings; listed |
| step-converter margin, vctrl 0.1 / 1.0 V | 93.9 / 77.0 deg | 90.5 / 78.1 deg | 79.2 / 54.5 deg | met |
| input common-mode margin, vctrl 0.1 / 1.0 V | 133.0 / 63.0 deg | 135.5 / 73.1 deg | 101.6 / 54.7 deg | met |
| test oscillation at 2.5 MHz against 0.634 fc, 500 kohm / open | -2.14 / -2.32% | -4.05 / -4.41% | +0.83 / +0.82% | met |
| a2 amplitude at 2.5 MHz, 500 kohm / open | 134 / 149 mV | 110 / 124 mV | 112 / 123 mV | above 0.1 V; listed |

On the ladder before this revision (3, 5, 4, 4, 4 fingers, 3.2u/1u cascodes) the channels bench gave 1.56 dB of ripple at the 2.5 MHz setting at ff_hot_lv, 0.06 dB above the row, 1.11 dB at ss_hot_pb and 0.89 dB at ff_cold_pw (`signoff sim benches/outside.toml channels --samples 0`, one crossing a run, revision 0485ee0, 2026-12-24). The longer cascode and the retuned lead of int3 bring it to 1.21 dB. The step converter's margin at ff_cold_pw, 39.8 deg on the earlier bias block, is 54.5 deg with the converter at twice the current (note on the bias block). The bias loop's margin at vctrl = 1.0 V at ff_cold_pw fell from 57.1 to 39.0 deg with the larger replica cascodes, the test_en-high start-up case at ff_hot_lv does not settle within its record, and the bias loop's DC gain is short of 34 dB at ff_hot_lv and ss_hot_pb. These three stay on the pending list with their figures.

### No operating point for the integ bench at ff_cold_pw

At ff_cold_pw the integ bench stopped before its first AC run. Its first operating point, at vctrl = 1.0 V from a dead circuit, failed Newton, dynamic and true gmin stepping and source stepping, with singular-matrix warnings at resistors of the bias block (rv11, rs3), and the transient fallback then stopped with "timestep too small" at iref. A copy of the bench's deck that took its first operating point at 0.8 V failed in the same way (2026-12-24). The tune, startup, loops and osc benches, whose fixture is the whole filter with the same bias block, found their operating points at this crossing, so the failure lies with the integ fixture (the bias block and int3, with the node pair held by servo inductors). The rows integ_gain_lo and integ_gain_hi are not measured at ff_cold_pw, and the cause is not known. The same bench read 49.8 and 61.3 dB there on 2026-12-23, on the earlier circuit and with the earlier operating-point set-up, and that figure is no stand-in for the present circuit. The integ bench of 2a4f8e1, which took its operating points at 0.1 and 1.0 V from a dead circuit, fails in the same way at ff_cold_pw (`signoff sim` of a copy of that deck, 2026-12-24), so the failure comes with the present circuit and not with the walk down from 1.0 V. Scratch copies of the deck that took one operating point from a dead circuit converged at 0.15 V and fell back at 0.2, 0.3, 0.45 and 0.6 V, the last failing, and the fallback at 1.0 V failed with first steps of 5, 10 and 30 ns as with 20 ns.

The cause lay in the path from a dead circuit. The bias block alone fails in the same way at 1.0 V at this crossing and converges with best-case resistors, its solution from a supply-ramp transient is an ordinary locked one, and the whole filter converges at 1.0 V from a dead circuit (note on the gain stack, problems met). The integ bench now starts every operating point of its fixture from nodesets copied from the whole filter at the same control voltage, and at ff_cold_pw it reads 49.87 and 61.59 dB for int3 alone and 43.80 and 55.17 dB with the ladder's load on a3 (`signoff sim benches/outside.toml integ --corner ff_cold_pw --samples 0`, revision 6363186, 2026-12-24, 139 s). At the other two crossings the same run gives 41.09 and 47.29 dB alone and 35.09 and 40.80 dB loaded at ff_hot_lv, and 42.69 and 49.83 dB alone and 36.22 and 43.29 dB loaded at ss_hot_pb. The loaded gain at the lowest cutoff at ff_hot_lv is below the 36 dB of the loaded rows, which hold the sign-off corners, and is on the pending list.
