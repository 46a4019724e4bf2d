# Test-mode blocks

In test mode the test cross device of int1 (0.85 of the diode) closes int1 and int2 into an oscillator at 0.634 fc, negres makes up the remaining loss on a1 and limits the amplitude, and osc_comp squares a2 into osc_out. This note gives the split of the test-code error, the start-up margin, the record of attempts at the code rows, and the design failures met on the way.

## Where the test-code error comes from

At the 0.51 MHz setting the small-signal frequency of the test loop lies on 0.634 fc, and the oscillation runs slow by an amount that grows with the negative conductance left over once the loss is met. The small-signal frequency is taken as the zero of the imaginary part of the differential admittance at a1, from an AC run in test mode with negres disabled (a probe deck with a copy of the top level, not kept in the repository). The large-signal frequency comes from the osc_amplitude bench (`make osc-amplitude`), whose negres tail resistor is swept.

| run (2026-12-23) | a2 amplitude, differential peak | error against 0.634 fc |
|---|---|---|
| AC, negres disabled, tt | 0 | +0.01% |
| osc_amplitude, tt, tail resistor 200u | 11 mV | +0.07% |
| osc_amplitude, tt, 140u | 59 mV | -1.0% |
| osc_amplitude, tt, 100u | 93 mV | -4.1% |
| osc_amplitude, tt, 70u | 134 mV | -9.1% |
| settle, tt, 42u | not recorded | -17.9% |
| AC, negres disabled, ss_hot | 0 | +1.08% |
| AC, negres disabled, ff_cold | 0 | -0.90% |
| AC, negres disabled, ss_cold | 0 | +0.27% |

These tail runs used the first PTAT tail (an iref copy into one unit, not a loop), at the 0.51 MHz setting with the 500 kohm source. The smallest amplitude lands within 0.1% of the AC figure, so the static error of the loop at tt is nil, and the -4.1% of the first whole-circuit run at 0.51 MHz is what compression gives at an amplitude near 90 mV. At ff_cold the static part is -0.9% (-1.0% with negres connected, from its capacitance), and the rest of the -4.75% that the first PTAT tail gave at 63 mV (attempt 3 below) is compression. At ss_hot the static part is +1.08% and the compression about -1.1%. At the 2.5 MHz setting the split is the other way round: the AC zero at tt lies at 1.5538 MHz against 1.5858 MHz, a static error of -2.0%, and the osc bench adds only -0.46% of compression at 110 mV. The sweep was run again on the present circuit ("Test oscillation on the present circuit" below).

The compression does not follow the a2 amplitude alone. Raising the linear loss and the pair three times (attempt 4 below) cut the amplitude at ff_cold from 63 to 40 mV and still moved the error from -4.75% to -6.4%. The runs fit a shift that grows with the square of the excess of the pair's conductance over the total loss, taken over the reactance of C1, as expected when the pair's harmonic currents flow into the capacitors. That makes the 0.51 MHz setting the sensitive one, and the cold corners with the source open the worst.

## Start-up margin

The margin is the net small-signal conductance that negres puts on a1 (its pair less its own linear loss), over the conductance of everything else on a1 (ladder, source and cmfb_in). Both are differential, the current into a1p over the voltage across a1, at 320 kHz and 1.58 MHz. negres's figure comes from a probe deck of negres with the bias block, a1 held at vref with 1 V across it in the AC run, test_en high, and resistors of 1 Gohm between the held gates and 100 Mohm from each gate to its capacitor's a1 side in place of the preset, because the held gates have no DC path of their own. With 100 Gohm there, the off switches' junction leakage pulled the gates 0.26 V above a1 at ss_hot and cut negres's net conductance there from -3.20 to -1.15 uS (105u tail), which the held gates do only over milliseconds. The rest of a1 comes from the whole filter in test mode with negres disabled, the 500 kohm source and +2 uA of common-mode current, at the zero of the imaginary part of a1's impedance. Each case runs at a control voltage that puts that zero within 6% of 0.634 times the setting. The probe decks are not kept in the repository. The figures are from the circuit with the 200u tail and the 160u loss resistor, 2026-12-25.

| case | rest of a1 | negres, net | margin |
|---|---|---|---|
| 0.51 MHz, tt | 1.25 uS | -2.35 uS | 1.88 |
| 0.51 MHz, ss_cold | 1.26 uS | -2.68 uS | 2.12 |
| 0.51 MHz, ss_hot | 1.53 uS | -2.49 uS | 1.63 |
| 0.51 MHz, ff_cold | 1.19 uS | -2.38 uS | 2.00 |
| 2.5 MHz, tt | 2.77 uS | -7.72 uS | 2.79 |
| 2.5 MHz, ss_hot | 4.21 uS | -7.42 uS | 1.76 |

ss_hot has the least margin at both settings. On the earlier circuit with the 105u tail and the 125u loss resistor the same probes gave -3.88, -3.82 and -4.19 uS of net conductance at tt, ss_hot and ff_cold at the 0.51 MHz setting, an excess over the rest of a1 of 2.63, 2.29 and 2.98 uS, against 1.10, 0.96 and 1.19 uS now (see "Test oscillation under mismatch at ff_cold" below).

## Tail that follows the thermal voltage

The pair works in weak inversion, so its gm is I / (2 n Vt), while the linear loss conducts as an rppd resistor in series with 2 / gm of a pair biased from the same PTAT current (see "Held gates" below). The tail is now a beta multiplier: one unit against sixteen over an rppd resistor, with the PMOS mirror of the replica closing the loop. It holds Vt ln(16) across the resistor, plus a little from the iref share that starts the loop, so the tail follows Vt over rppd and the pair's gm over the linear loss stays the same at every corner. With the 200u tail and the 160u loss resistor, the pair's conductance is 1.30 times the linear loss's at tt (-10.15 against 7.8 uS in the probe of the start-up margin, with the loss pair removed and then the whole cell). The replica feeds the PMOS mirror that supplies the tail current to a1, so the tail and the feeds match without a second reference.

A ratio that stays fixed over corners does not give a fixed amplitude, because the rest of the loss on a1 does not follow rppd. At the 0.51 MHz setting it is 1.53 uS at ss_hot against 1.19 uS at ff_cold, and the source carries most of it (0.90 of the 1.25 uS at tt, from the same probe with 5 Mohm a side), which it loses when it is open. The tracking part of the tail follows the ladder's bias and not Vt over rppd, so negres's net conductance also falls as vctrl rises, from -2.70 to -1.80 uS over 0.55 to 0.85 V at tt (negres probe).

## Held gates

In test mode int2 integrates every offset current into a2, so a1 settles where int1's output current cancels them, and its differential is that offset current over int1's g. The g is smallest at the 0.51 MHz setting, where the kit's mismatch leaves up to 71 mV on a1 (eight seeds at tt, below), against none without mismatch. The pair works in weak inversion with a tanh range of about 70 mV, so negres is built so that none of its currents depends on that differential.

- The cross-coupled pair (m8, m9) and the linear loss take their gates from a1 through 1 pF capacitors (c2, c3). While test_en is low the gates follow a1 through switches (m46 to m49), so the normal mode sees the gate load it always had, and the capacitors hold no charge.
- From the rising edge of test_en until the ramp ends, the two gates are shorted together (m50, m51). Each capacitor then charges to its side of a1's differential, and once the short opens the pair and the loss see only what a1 does after that moment. The gates' common mode follows a1's, because the preset shorts the gates to each other and not to a reference.
- The linear loss is a degenerated NMOS pair on the held gates (m61, m62 with 83 kohm between their sources, 128 kohm with 2 / gm), at twice the replica current a side, fed from the replica like the pair. Its current follows Vt over rppd through the PTAT replica, so its ratio to the pair is kept over corners as the resistors' was.
- While the gates are preset, both the pair and the loss are idle, and two 44 kohm resistors across a1, switched at their midpoint by the preset (m33, m34), damp the loop. At the 0.51 MHz setting the loop is then nearly critically damped, with its slower pole near 1 us.
- The ramp that ends the preset and turns on the late part of the a1n feed is charged by a copy of the tracking tail (m58 to m60), so it lasts about 3 us at the 0.51 MHz setting and 1.2 us at 2.5 MHz (tt), in step with the settling of a1, which goes as 1 / fc.
- The preset logic (m52 to m57) is 8 um long, so the gates are released over some tens of nanoseconds.

The oscillation therefore starts 3 us after test_en at the 0.51 MHz setting, from the kick of the late feed at the end of the preset. The capacitors hold their charge through the off switches' leakage only, so the preset is renewed by taking test_en low and high again, and test_en must rise after the supply, iref and vctrl have settled.

## Figures of the first whole-circuit revision

The tables in this section were made on 2026-12-23 on the first whole-circuit revision, before the regulated stacks and the stacked replica triode. The figures of the present circuit are under "Test oscillation on the present circuit" below.

Test oscillation at the 0.51 MHz setting against 0.634 fc, osc_amplitude bench at the default tail (130u), 2026-12-23:

| corner | error, 500 kohm | a2, 500 kohm | error, source open | a2, source open |
|---|---|---|---|---|
| tt | -2.2% | 74 mV | -3.5% | 92 mV |
| ss_cold | -2.6% | 69 mV | -3.7% | 83 mV |
| ss_hot | +0.02% | 76 mV | -1.07% | 97 mV |
| ff_cold | -4.45% | 61 mV | -5.9% | 74 mV |

Test oscillation at the 2.5 MHz setting, osc bench, 2026-12-23 (osc_mc and osc_open rows):

| corner | error, 500 kohm | a2, 500 kohm | error, source open | a2, source open |
|---|---|---|---|---|
| tt | -2.46% | 110 mV | -2.64% | 126 mV |
| tt, eight seeds | -1.79 to -3.28% | 103 to 114 mV | -1.97 to -3.47% | 118 to 129 mV |
| ss_cold | -1.61% | 97 mV | -1.81% | 110 mV |
| ss_hot | -1.13% | 85 mV | -1.32% | 100 mV |
| ff_cold | -3.65% | 93 mV | -3.74% | 104 mV |

Test code, testcode bench with the counter, 500 kohm source, 2026-12-23:

| corner | code_bt | code_dect | code_wcdma | run time |
|---|---|---|---|---|
| tt | -2.21% (code 1266) | -2.54% (743) | -2.23% (258) | 585 s |
| ss_cold | -2.57% (1272) | -2.05% (740) | -1.50% (256) | 502 s |
| ss_hot | -0.05% (1238) | -1.06% (732) | -0.90% (255) | 509 s |
| ff_cold | -4.43% (1297) | -4.12% (756) | -3.40% (261) | 519 s |

Each run time is the wall time of `signoff sim` with two other simulations running. One code step is 0.4% at the 2.5 MHz setting.

## Attempts at the code rows

| attempt | change | bench, corner | before | after |
|---|---|---|---|---|
| 1 | test cross PMOS at 0.85; first PTAT tail, 2.1 uA at tt | settle, tt, 0.51 MHz | -4.1% (code_bt, testcode) | -17.9% |
| 2 | the same tail resistor swept from 42u to 200u | osc_amplitude, tt, 0.51 MHz | -17.9% | -9.1% to +0.07% |
| 3 | first PTAT tail at 120u | osc_amplitude, ss_cold and ff_cold, 0.51 MHz | -9.4% and -9.3% (code_bt, testcode) | -3.4% and -4.75% (500 kohm), -4.5% and -6.2% (open) |
| 4 | linear loss and pair gm three times, pair W = 8u, tail at 34u | osc_amplitude, ff_cold, 0.51 MHz | -4.75%, -6.2% | -6.4%, -8.6% (reverted) |
| 5 | beta-multiplier tail at 130u, linear loss as in attempt 3 | settle, 0.51 MHz, 500 kohm | -3.4% (ss_cold), -4.75% (ff_cold), attempt 3 | -2.2% (tt), -2.6% (ss_cold), +0.02% (ss_hot), -4.45% (ff_cold) |
| 6 | attempt 5 with two ignored edges and the shorter testcode | testcode, four corners | code_bt -4.1% (tt), -9.4% (ss_cold), -9.3% (ff_cold) | code_bt -2.2% (tt), -2.6% (ss_cold), -0.05% (ss_hot), -4.4% (ff_cold), every code row met |
| 7 | channels run from the top of the range down, later counts started 10 us after each control step, sine clock | testcode, ss_hot | code_wcdma -12.9% (clean-clone sign-off run, stacked replica triode) | -1.72% |

The settle bench reads the settled period of osc_out, not the counter's code, so attempts 1 and 5 are compared with the code rows through 0.634 fc only.

## Test cross device at the 0.51 MHz setting

The test cross device's PMOS source and cascode are now 2.35u and 0.59u long, the same 0.85 ratio as its triode fingers. At the 0.51 MHz setting (tt, operating point in test mode) the cross PMOS carries 2.53 uA against 2.95 uA in the diode, as intended. Its NMOS stack, however, carries 2.80 uA, 0.95 of the diode's, because at this setting the triode device has about 30 mV across it and the lower cascode's gate-source voltage falls with the current, which raises the triode's drain voltage. cmfb_in therefore still takes 0.27 uA per side at this setting, where it took about 0.15 uA in the other direction before.

## Comparator edge at enable

When test_en rises, osc_out gives a rising edge about 55 ns before the first true one, and the first whole period is 14 to 22% long (settle bench, four corners). Its cause in osc_comp has not been traced. The counter ignores five edges, which covers both (see the counter note).

## Failures met on the stand-in

The input common-mode loop (cmfb_in), negres and osc_comp were first checked on a stand-in of the test oscillator, with int1 and int2 built from unit branches, the source impedance on a1 and bias nets taken from an operating point at each corner. The failures below were met on the way to the first cut, and their figures come from those stand-in runs, which are not kept as benches in the repository.

### Wide devices against unit devices

A device drawn as one wide finger carries a few percent less current per width than the unit device it is meant to copy. A PMOS of W=16u L=2u carried 3.5 % less than two W=8u L=2u devices at the same bias. In the stand-in this moved the int2 common mode 94 mV below vref, because the a2 common-mode conductance is only a few uS. In cmfb_in a single W=16u trim against a W=8u mirror diode gave a common-mode offset of up to 37 mV at ss_hot. Every weighted device is now built from parallel copies of the unit device, which brought the offset below 2 mV.

### Output conductance of iref copies on a1

An iref copy (NMOS W=1u L=4u, gate on vref) draining into a1 has an output conductance of about 0.7 uS. The two copies that balance the trim on each a1 node added 1.35 uS per side, which is comparable with the defined loss of 0.15 g at the 0.51 MHz setting. The sinks are now cascoded by an NMOS of W=32u L=2u with its gate on vref, and the trims by PMOS cascodes on vbpc. The differential conductance that cmfb_in adds to a1 fell to 0.10 to 0.13 uS per side over the four corners.

### Amplitude of a tail-limited pair

The large-signal conductance of a cross-coupled pair falls with amplitude only as its tanh characteristic allows. With the loss on a1 set by the ladder and the source alone, the amplitude is inversely proportional to that loss, so opening the source raised a2 to 0.15 V peak at tt. A linear loss (two rppd resistors across a1, switched at their midpoint) was added, and the pair transconductance was raised by the same amount. The amplitude is then set mainly by the ratio of the two, and the source contributes a smaller share.

### Size of the start-up kick

When the whole a1n feed was enabled 1 us after the tail, the unbalanced tail current (about 1 uA for 1 us) drove a2 to 0.17 V differential in the first cycles. Only the small tracking part of the a1n feed is now delayed. The first excursion on a1 is then about 40 mV differential at tt, below the final amplitude.

### Floating mirror gates when disabled

With negres disabled, the gates of the fixed-feed mirror and of the tracking tail were left floating between switched-off devices. At ss_cold with reltol=1e-4 the operating point then failed and ngspice fell back to a transient operating point. Both gates are now parked (the PMOS mirror gate to vdd, the NMOS mirror gate to vss) while test_en is low, and the operating point converges at every corner.

### Bias loops in the testbench

Bias nets driven by behavioural loops in the transient stopped the run with "timestep too small" at vref as soon as test_en rose. The testbench now solves the loops in a separate operating point and applies the results as fixed sources.

### Node capacitance of the ladder

The ladder has about 0.17 pF per side on a1 and on a2 from its own devices. At the 0.51 MHz setting this lowered the test frequency by 6 %, because C1 and C2 are only a few pF there. The stand-in subtracts the measured node capacitance from C1 and C2, so the remaining error belongs to the test blocks.

## On the ladder with the regulated stacks

The figures above were made before the ladder got its regulated stacks, its lead resistors and the common-mode load on int1. On the ladder as it stands (2026-12-23, `signoff sim`), the osc bench gives -1.0, +0.1, -1.8 and -2.1% at tt, ss_cold, ss_hot and ff_cold with the 500 kohm source, and -1.1, 0.0, -2.1 and -2.1% with the source open, with int3 extracted. The testcode bench, with int3 as a schematic, gives the following.

| corner | code_bt | code_dect | code_wcdma |
|---|---|---|---|
| tt | -3.27% | -2.69% | -4.37% |
| ss_cold | -3.13% | -1.91% | -1.02% |
| ss_hot | -2.52% | -2.45% | -7.90% |
| ff_cold | -5.34% | -4.35% | -3.99% |

code_bt at ff_cold and code_wcdma at ss_hot are short again. At ss_hot the osc bench puts the settled oscillation at the 2.5 MHz setting only 1.8% slow, while the counter reads 7.9% slow, which was taken then for unsettled periods after test_en. The section "Control steps in the test-code run" below gives the cause that was found, the control step before that segment.

## Long replica fingers at the 2.5 MHz setting

After the replica pair of the bias block became four units a side with 1.6u/8u triode fingers, the osc bench at ss_hot ran 8.68% fast with the 500 kohm source and 8.48% fast with the source open (clean-clone sign-off run, 2026-12-23), which misses the osc_open row (limit +-5%). The other corners moved the same way. A rerun at ss_hot (`signoff sim signoff/lpf.toml osc --corner ss_hot`, 2026-12-23) gave the same figures, with the operating point solved by Newton and vctrl = 0.110 V.

The error is static. The first periods after test_en rises, at 8 mV on a2, already run at 1.702 MHz (+7.4%), and the rise to 1.722 MHz comes with the amplitude. Over the counted window the frequency moves by only 0.08%. A probe deck, a copy of the osc deck at ss_hot with negres disabled, reads the operating point of both modes and the AC zero of the test loop at the control voltage found by the bench's own search. In it vcas and vbp differ by less than 2 uV between the two modes, and testsw loads them only with gate capacitance, so the bias does not move when test_en rises. The AC zero lies 8.4% above 0.634 fc.

A 1.6u/8u finger has the W/L of a branch finger but is a different device, and at the same bias it carries more current than five 0.4u/2u fingers. The first replica sets vbp, so every branch's PMOS source delivered the long finger's current, and the branches' triode devices could only take it with their gates above vref. At the 2.5 MHz setting the a2 pair sat 45 mV above vref at tt, 90 mV at ss_cold, 61 mV at ss_hot and 33 mV at ff_cold. At ss_hot, with 1.08 V, this left the branches' PMOS sources and cascodes in triode (in int2, 167 mV across the cascode against a vdsat of 208 mV, with 52 uS of output conductance against 12 uS). The ladder's nodes become lossy, the response droops toward the edge (2.2 dB of ripple at the 2.5 MHz setting, channels bench at ss_hot in the clean-clone sign-off run), and the search reaches 2.5 MHz only with the triode devices' gm 10% higher than the lossless ladder needs. In test mode negres makes up the loss on a1, so the oscillator runs at that higher gm over C.

Each replica unit's triode device is now four series levels of twenty 0.4u/2u fingers. It has the W/L of one unit and the gate area of the 1.6u/8u fingers, so its area against mismatch is kept, but it is built from the branch's own finger. The probe deck gives the figures below, with the a1 conductance defined as under "Start-up margin".

| replica triode device, ss_hot, 2026-12-23 | vctrl for 2.5 MHz | cutoff at vctrl = 0.1 V | a2 against vref | AC zero against 0.634 fc | a1 conductance at the zero |
|---|---|---|---|---|---|
| five 1.6u/8u fingers | 0.110 V | 2.71 MHz | +61 mV | +8.4% | 6.8 uS |
| five 0.4u/2u fingers (probe only) | 0.123 V | 3.14 MHz | -6 mV | -0.75% | 3.3 uS |
| four levels of twenty 0.4u/2u fingers | 0.125 V | 3.20 MHz | -6 mV | -0.67% | 3.4 uS |

Test oscillation at the 2.5 MHz setting, osc bench (`signoff sim signoff/lpf.toml osc --corner C --samples 0`), before the change from the clean-clone sign-off run and after it from single runs, 2026-12-23:

| corner | error, 500 kohm, before / after | a2, before / after | error, source open, before / after | a2 open, before / after |
|---|---|---|---|---|
| tt | +0.72% / -0.50% | 123 / 109 mV | +0.51% / -0.59% | 139 / 124 mV |
| ss_cold | +3.52% / +0.73% | 113 / 96 mV | +3.22% / +0.62% | 125 / 109 mV |
| ss_hot | +8.68% / -1.33% | 68 / 105 mV | +8.48% / -1.56% | 81 / 121 mV |
| ff_cold | -0.33% / -1.76% | 102 / 91 mV | -0.45% / -1.79% | 114 / 102 mV |

At ff_cold the operating point fell back to the transient in five steps of the search and in both transients, as it did in the clean-clone run. With the stacked device the pairs a2 to a5 sit within 7 mV of vref at all four corners, and every error lies within 1.8% of 0.634 fc. The a2 amplitude exceeds 0.1 V at every corner with the source open, and at tt and ss_hot with the source as well. The osc_mc row (eight seeds at tt), the channels, tune, loops, start-up and testcode benches were not run on the stacked device.

## Control steps in the test-code run

On the stacked device the testcode bench read code_wcdma 6.5% slow at tt and 12.9% slow at ss_hot (clean-clone sign-off run, 2026-12-23), while the osc bench put the settled oscillation at that setting within 1.4%. The bench then ran its channels from the bottom of the range up, so the 2.5 MHz segment began with a control step from the 0.87 MHz setting and started the counter 3 us later. After that step the bias loop takes about 20 us to settle at ss_hot. For the first microseconds node_b sits about 35 mV off vbp and the OTA moves vcas by about 30 mV/us, and the last part decays with a time constant of about 4 us. The osc period follows vcas. At the 2.5 MHz setting with no step, the oscillation is within 0.5% 3.2 us after the transient starts (test_en at 1 us, ss_hot).

The settle bench now takes a setting to start from (`make settle-step`), with vctrl stepped to the setting 10 ns into the transient and test_en at 1 us. It prints the time after which every period lies within 0.5% of the settled one (settled_after_us).

| step, settle bench, 2026-12-24 (2026-12-23) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 2.5 to 0.87 MHz setting | 6.3 us (6.3 us) | 8.0 us (8.0 us) | 10.2 us (10.2 us) | 5.0 us (5.0 us) |
| 0.87 to 0.51 MHz setting | 4.6 us (not run) | 4.8 us (not run) | 4.6 us (4.6 us) | 4.7 us (not run) |
| 0.87 to 2.5 MHz setting | not run | not run | 21.2 us (21.2 us) | not run |

The 2026-12-24 figures were made at revision 5421bc3, on the circuit of 0855baf with the first operating point at vctrl = 1.0 V, by the cases of `make settle-step` with a command each, three at a time (`signoff sim benches/outside.toml settle --corner CORNER --samples 0 --at setting=S --at from=F`), in 6.5 to 8.5 minutes a case. The step up to the 2.5 MHz setting is no case of the target and was run at ss_hot alone (`--at setting=2 --at from=1`, 11.7 minutes). The earlier figures were made before the kept nodesets, and the new ones agree with them to 0.1 us.

The testcode bench now runs the channels from the top of the range down. The 2.5 MHz segment starts from the operating point at its own control voltage, and in the two later segments start comes 10 us after the control step, so the first counted period begins at least 13.7 us after it. With the sine clock (counter note) the bench at ss_hot gave -1.72, -1.70 and -1.67% at the 2.5, 0.87 and 0.51 MHz settings (codes 257, 739 and 1258) in 709 s, with other runs beside it (`signoff sim signoff/lpf.toml testcode --corner ss_hot --samples 0`, 2026-12-23).

| corner, testcode bench, 2026-12-23 | code_wcdma | code_dect | code_bt | run time |
|---|---|---|---|---|
| tt | -0.60% (254) | -1.79% (737) | -2.35% (1267) | 883 s |
| ss_cold | +0.22% (252) | -1.10% (733) | -2.14% (1264) | 787 s |
| ss_hot | -1.72% (257) | -1.70% (739) | -1.67% (1258) | 709 s |
| ff_cold | -1.75% (257) | -3.41% (750) | -4.45% (1295) | 1608 s |

The tt, ss_cold and ff_cold runs ran side by side (`signoff sim signoff/lpf.toml testcode --corner tt,ss_cold,ff_cold --samples 0 -j 3`). At ff_cold the operating point fell back to the transient ten times, which accounts for most of the longer run.

A measurement after a control step that raises the cutoff must wait longer, 21 us at ss_hot to the 2.5 MHz setting. No row holds that case, and the testcode bench does not run it.

## Run time of the test-code bench

The testcode bench must stay within 12 minutes a corner. With five ignored edges its transient is 116.8 us long, and at tt the transient alone takes about 12 minutes with other runs beside it. Every attempt below is a `signoff sim signoff/lpf.toml testcode --samples 0` run on 2026-12-23, with two to six other simulations running.

| attempt | change | corner | before | after |
|---|---|---|---|---|
| 1 | 50 MHz sine clock in place of the pulse (counter note) | tt | 1295 s | 704 s |
| 2 | the filter's transient run alone and recorded, then replayed into the counter in a second transient, so the filter's transient carries no clock | tt | 704 s | 707 s, and the three codes no longer come from the filter and the counter running together, so it was not kept |
| 3 | KLU in place of Sparse 1.3 for the filter's transient | tt | 21 ms a step | 22 ms a step, and its operating point failed (see the note on the operating point), not kept |
| 4 | search shared between the settings, interpolated on ln(vctrl), 1% tolerance | tt | 17 operating points, 882 s | 9 operating points, 846 s |
| 4 | the same | ff_cold | 17 operating points, 1447 s | 9 operating points, 1363 s |
| 5 | the counter clocked by a digital 50 MHz source (XSPICE d_osc) in place of the sine and its input bridge, 5 ns step (2026-12-24, three runs beside it) | tt | 28365 time points, codes 253, 739 and 1275 | 28364 time points, codes 254, 739 and 1276, 447 s; the step count did not fall, because the 5 ns limit holds it |
| 5 | the same with a 10 ns step | tt | | stopped at 106.9 us with "time reversal" in the Icarus shim: the digital clock's events run ahead of an analog step that is then cut back, which the co-simulated counter cannot follow; not kept |
| 6 | operating points from nodesets kept from the one before (note on the operating point); the transient unchanged | ff_cold | 1363 s (1084 s in the sign-off run of 144a674) | 706 s, codes 258, 754 and 1303 as before |
| 7 | a maximum step of 8 ns in place of 5 ns, which still puts a time point in every half period of the clock (2026-12-24, three to four runs beside it) | tt | 28317 time points, codes 253, 739 and 1275 | 20075 time points, codes 254, 739 and 1275, 752 s, so no faster than the 5 ns runs of the same day; not kept |

A profile of the first 20 us of the bench's transient at tt (`rusage all` in scratch copies of the bench's deck, 2026-12-24, run side by side) shows where the time goes:

| transient | accepted time points | rejected | Newton iterations | analysis time, search included |
|---|---|---|---|---|
| counter co-simulated, 5 ns step | 6163 | 1186 | 35941 | 182 s |
| counter co-simulated, 8 ns step | 4796 | 1226 | 31921 | 173 s |
| counter switched out, 8 ns step | 2969 | 333 | 11974 | 57 s |
| counter switched out, 20 ns step | 1590 | 400 | 9666 | 48 s |

Matrix loading (device evaluation) takes 89% of each run. The filter alone needs about 3.6 Newton iterations a time point, but each of the clock bridge's events (two a clock period, 50 ps after the crossing it detects) forces a time point of its own, and those points take more iterations, so the co-simulated counter multiplies the transient's cost by three or more whatever the maximum step. A bridge delay of 2 or 4 ns in place of 50 ps, tried the same way, left the time points and iterations within 0.5% of these. The counter's clock therefore bounds the run time, and neither the step nor the bridge delay does.

With five ignored edges and the shared search the bench gives the following codes (`signoff sim signoff/lpf.toml testcode --corner CORNER --samples 0`, 2026-12-23; ss_cold was not run on this revision).

| corner | code_wcdma | code_dect | code_bt | run time |
|---|---|---|---|---|
| tt | -0.33% (253) | -1.49% (739) | -2.43% (1275) | 846 s |
| ss_hot | -1.31% (258) | -1.51% (739) | -1.77% (1264) | 747 s |
| ff_cold | -2.07% (258) | -3.19% (754) | -4.57% (1303) | 1363 s |

The transient is bounded by its 5 ns step, which the sine clock needs so that the input bridge sees every clock edge, and each step costs about 20 ms. In the clean-clone sign-off run of 507457d (2026-12-24) the bench took 686 s at tt, 690 s at ss_hot, 694 s at ss_cold and 757 s at ff_cold, with seven other runs beside it, so ff_cold was still over 12 minutes. In that of 37ab8ba, with the model, counter, flow and xschem benches beside it, it took 813 to 921 s at the four corners, so the row testcode_time stays on the pending list. In that of 218f05a, with the first operating point at the top of the range, it took 765 to 787 s, still above 12 minutes at every corner.

The osc bench's two transients run at reltol = 1e-3, as the testcode bench's transient does. At tt this moved the error from -0.500 to -0.513% and the source-open error from -0.591 to -0.600%, at ss_hot from -1.444 to -1.449% and from -1.679 to -1.684%, and the bench took 146 s against 283 s (`signoff sim signoff/lpf.toml osc --corner tt --samples 0`, 2026-12-24, up to six runs beside it; the 1e-4 figures at tt from the same command before the change, at ss_hot from the sign-off run of 144a674). A stop at 14 us in place of 20 us was tried with it and left 24 rising crossings, fewer than the 25 that the measure needs for its 12 periods and as many before them, so the stop stays at 20 us.

The osc bench's two transients now take a 5 ns step in place of 2 ns. At tt the error moved from -0.50 to -0.52% and the amplitude by 0.05 mV, where a 10 ns step moved the error to -0.75%, and the bench took 299 s against 473 s (`signoff sim signoff/lpf.toml osc --corner tt --samples 0`, 2026-12-23, other runs beside each).

## Test oscillation on the present circuit

The figures in this section come from the clean-clone sign-off run of revision 605fa5b (`bash .ci/run`, 2026-12-25), with the followers and high-pass in osc_comp, negres's 200u tail and 160u loss resistor, and int3 extracted.

At the 2.5 MHz setting, osc bench:

| corner, 2.5 MHz | error, 500 kohm | a2, 500 kohm | error, source open | a2, source open |
|---|---|---|---|---|
| tt | -0.18% | 117 mV | -0.26% | 135 mV |
| ss_cold | +1.11% | 97 mV | +1.01% | 111 mV |
| ss_hot | -1.95% | 102 mV | -2.39% | 120 mV |
| ff_cold | -1.28% | 100 mV | -1.29% | 114 mV |

Under mismatch, eight seeds at tt, the osc bench gives -0.05 to -0.67% at 2.5 MHz (osc_mc). At the 0.51 MHz setting the osc_bt bench gives -0.75 to -2.54% at tt (osc_bt_mc), -0.59 to -1.89% at ss_hot and -1.90 to -6.04% over seven seeds at ff_cold (osc_bt_mc_corners, not met, see "Test oscillation under mismatch at ff_cold" above), with a2 at 47 to 60 mV, 56 to 68 mV and 33 to 48 mV.

The testcode bench gives -0.99, -0.82 and -0.07% at tt, -0.38, -0.12 and +1.41% at ss_cold, -0.85, -1.17 and -2.00% at ss_hot and -1.79, -1.84 and -1.10% at ff_cold (code_bt, code_dect, code_wcdma), and the startup bench 6.53 us at tt and 12.1 us at ss_hot. The osc_amplitude bench, its tail sweep and the source-open case at 0.51 MHz were not run on this circuit.

## Scaling with int1's weight

With int1 at four fingers in place of three, negres's tail resistor went from 130u to 97.5u and its linear-loss resistors from 115u to 86u, so the pair's conductance and the linear loss both rise by 4/3 and their ratio, which sets the amplitude, is kept. The tracking part of the tail went from 1/10 to 2/15 of a unit branch (its PMOS source 3.2u/3u, its cascode 8.5u/2u, each feed half of them), in proportion to int1's weight. The osc_amplitude bench's default tail follows negres's own, now 200u, and `make osc-amplitude` sweeps 105u, 150u, 200u and 270u.

cmfb_in was left as it was. Its trims' 10 uA standing current and range of 0 to 20 uA a side are set by the input's common-mode current of 2 uA and the negres feeds, not by the ladder's weights, and the common-mode conductance that the larger int1 adds to a1 raised the loop's margin: the loops bench gives cmfb_pm_hi of 60.3, 56.9 and 54.3 deg at tt, ss_cold and ff_cold, against 57.6, 54.2 and 51.7 deg on revision 4f44f0b (`signoff sim signoff/lpf.toml loops --corner CORNER --schematic --samples 0`, 2026-12-24).

On the ladder of 4, 6, 6, 6, 6 fingers the osc bench at tt gives -1.00% with the 500 kohm source and -1.07% with the source open, a2 at 122 and 135 mV (`signoff sim signoff/lpf.toml osc --corner tt --schematic --samples 0`, 2026-12-24), against -0.51% and -0.60% at 109 and 124 mV on the earlier ladder with int3 extracted. The larger amplitude follows the weights: a2's swing for a given swing on a1 goes as w1 / w2, which rose from 0.6 to 0.67. The other corners, the osc_amplitude sweep, the testcode bench and the start-up margin were not run on this ladder.

## Offset on a1 under mismatch

At the 0.51 MHz setting the test oscillation died on some mismatch samples. The osc_bt bench (0.51 MHz setting, 500 kohm source, test_en through 100 ohm, eight fixed seeds at tt, each against 0.634 of its own cutoff found within 0.2%) gave the following on the circuit of 24f1397, in which negres's pair and its linear loss sat directly on a1 (`signoff sim signoff/lpf.toml osc_bt --corner tt --samples 8`, 2026-12-25, with the bench added to the work tree). Without mismatch the same bench gave -2.46% with its 20 ns step and -2.42% with a 5 ns step.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| error against 0.634 fc | dies (1 crossing) | dies (8 crossings) | -6.11% | -5.04% | -3.61% | dies (0 crossings) | -3.79% | -2.80% |
| a1 differential at the test-mode operating point | 55 mV | 43 mV | -22 mV | 20 mV | 19 mV | 71 mV | 21 mV | 1 mV |
| static error, AC zero | not found | -1.76% | -2.23% | -1.03% | -0.57% | -1.82% | -0.43% | -1.01% |

The last two rows come from a probe deck (a copy of the bench's runs with negres's test_en tied low and test_en high at the operating point, not kept), which takes the AC zero of the imaginary part of a1's admittance. The cause was the pair's tanh range: a differential of 50 to 70 mV moves it far down its slope, and its conductance then falls below the linear loss on a1.

Two more faults showed once the pair was held. The linear loss, two resistors across a1, carried a1's differential into a1 as a DC current, which int2 must cancel, so a2 sat at about -1.75 times a1's differential (-156 mV on seed 6) and further from zero than its swing of about 70 mV. a2 then never crosses zero and osc_comp gives no edges. And the first preset, the 1.2 us RC ramp, ended before a1 had settled, because at the 0.51 MHz setting the damped loop's slower pole lies near 1 us.

| attempt | change | run, tt | before | after |
|---|---|---|---|---|
| 1 | gates held on 1 pF capacitors, preset from test_en to the end of the 1.2 us RC ramp; linear loss still two resistors across a1 | osc_bt, eight seeds | three seeds die, worst -6.11% | seed 6 oscillates with a2 centred at -115 mV and no crossing; seed 3 -6.26%; the rest -2.0 to -3.6% |
| 2 | ramp charged by one finger of the branch current (preset 2.0 us at 0.51 MHz, 0.8 us at 2.5 MHz) | probe copy of osc_bt, eight seeds | held imbalance up to 29 mV | 2 to 13 mV; seed 6 still no crossing (a2 at -156 mV); the other seven -2.2 to -4.0% |
| 3 | linear loss moved to a2, 52 kohm a side for C1 / C2 | the same | | every seed latched, a1 at -320 to -370 mV: with a loss on a2, int2 no longer holds a1's DC, and the pair's negative conductance latches it; reverted |
| 4 | linear loss as a degenerated pair on the held gates, resistors across a1 only during the preset, ramp from a copy of the tracking tail (3 us and 1.2 us) | the same | | seven seeds oscillate at -3.0 to -4.9% with a2 centred within 51 mV of zero, seed 2 stopped at the release with "timestep too small"; -2.82% at 84 mV without mismatch |
| 5 | tail resistor 97.5u to 105u; preset logic 2 um long; the bench keeps the transient's operating point at the setting | osc_amplitude at four corners without mismatch, then osc_bt, eight seeds | -2.79, -1.96, -2.02, -4.68% (tt, ss_cold, ss_hot, ff_cold) | -2.24, -1.54, -1.67, -3.87%; seven seeds at -2.47 to -4.26%, seed 7 stopped at the release |
| 6 | preset logic 8 um long | osc_bt, eight seeds | | every seed at -2.56 to -4.38% (row osc_bt_mc met) |

Attempt 2 and 4 ran a probe copy of the bench deck that also recorded a1 and the held gates, in a scratch configuration outside the repository. Before attempt 4 a behavioural current source on the held gates stood in for the loss on three seeds, which put a2 within 51 mV of zero and showed that the loss had to be held as well. On seeds 1 and 6 of attempt 5 the transient's own operating point failed at reltol 1e-3 from the search's last nodes (NaN in the bias block), where it converged at 1e-4 from the same nodes, so the bench now keeps an operating point at the found control voltage before the transient, as the channels bench does. The "timestep too small" of attempts 4 and 5 came at the release of the preset on one seed each and went away with any small change there (the PMOS halves of the switches removed, the late feed moved, or slower logic); the 8 um logic was kept.

In the clean-clone run of 8b0299b (2026-12-25) the integ bench found no operating point for its fixture at ss_cold in both configurations (singular matrix at the fixture's bias block, then the transient fallback stopped), although the loss's feeds and reference copies are off in normal mode and the filter's own operating point was unchanged. Those copies had switches of their own, which left three more floating nodes between off devices. With their sources on the supplies of the replica mirror and of the fixed feeds the integ bench passes at the four corners (`signoff sim signoff/lpf.toml integ`, 2026-12-25, ss_cold 50.8 / 61.5 dB alone), and osc_bt gives -2.37 to -4.35% over the eight seeds.

The static error under mismatch (-0.4 to -2.2% in the first table, with negres disabled) belongs to the test loop itself, and negres cannot remove it. The eight seeds carry it on top of the compression, about -2.2% at tt.

## Test oscillation under mismatch at ff_cold

With the held gates every seed started and held 5% at the 0.51 MHz setting at tt and ss_hot, but not at ff_cold. The osc_bt bench at ff_cold (eight seeds, +2 uA of common-mode current, each against 0.634 of its own cutoff) gave -9.87, -7.19, -6.68, -4.79, -4.53 and -5.46% on seeds 1, 2, 3, 5, 7 and 8 (`signoff sim signoff/lpf.toml osc_bt --corner ff_cold --samples 8` on the circuit of f08b015, 2026-12-25, with osc_out recorded). Seed 6 gave one edge on osc_out in 65 us. Its a2 oscillated about -64 mV with a swing of 60 mV, so a2 never crossed zero, where osc_comp decided. On seed 4 the search finds 0.51 MHz outside the control range (fc_min_mismatch_ff_cold on the pending list).

a2 sits off zero in test mode because it settles where int2's branch into a1 cancels the offset currents on a1, and that offset over int2's g is largest at the 0.51 MHz setting. During the preset the damping resistors also carry a1's differential, so a2 sits further off then (-220 mV on seed 6 at the end of the preset) and moves back over several periods once the damping is off. A value of a2 taken at the end of the preset would not give its mean during the oscillation. osc_comp therefore takes a2 through two NMOS followers and a 0.7 us high-pass (1 pF and 0.7 Mohm a side, the resistors to vref, where a2's common mode sits), and its pair decides on a2 about its running mean. The followers keep the high-pass off a2. In normal mode their sinks are off, and a2 sees only the followers' gates.

The slow error at ff_cold is the compression of the oscillation by negres's excess of negative conductance over the rest of a1, which is largest at ff_cold, on top of the static error of the loop. negres's tail resistor went from 105u to 200u and its loss resistor from 125u to 160u, which cuts the excess at ff_cold from 2.98 to 1.19 uS and at ss_hot from 2.29 to 0.96 uS, with the start-up margin still 1.63 at ss_hot (start-up margin above).

| attempt | change | osc_bt, eight seeds | before | after |
|---|---|---|---|---|
| 1 | osc_comp's pair on a 1 pF, 0.7 Mohm high-pass straight from a2; negres tail 170u, loss resistor 150u | ff_cold | seed 6 no code, the rest -4.53 to -9.87% | the high-pass loaded each side of a2 with about 0.9 uS and 0.3 pF, three seeds decayed and four gave -6.97 to -11.4%; not kept |
| 2 | followers in front of the high-pass; negres as before (105u, 125u) | ff_cold | | seven seeds give a figure, -4.27 to -9.49% (seed 6 -8.79%) |
| 3 | attempt 2 with negres at 170u and 150u | ff_cold, ss_hot | | ff_cold -2.22 to -6.40%, seed 5 stopped at the release of the preset with "timestep too small"; ss_hot -0.72 to -2.02% |
| 4 | attempt 2 with negres at 200u and 160u | ff_cold, ss_hot, tt | | ff_cold -1.90 to -6.04% (-5.88% on seed 1, -6.04% on seed 6); ss_hot -0.59 to -1.92%; tt -0.74 to -2.52% |

Each run is `signoff sim signoff/lpf.toml osc_bt --corner CORNER --samples 8` on the work tree or a copy of it (2026-12-25), with int3 extracted. Attempt 4 is the present circuit, and the osc_bt_mc_corners row stays on the pending list with seeds 1 and 6 at ff_cold. Halving the excess gained 3 to 4% on the worst seeds from attempt 2 to 4, and the last step less than 1%. What is left follows the common-mode current at the input. With -2 uA in place of +2 uA (ports.inc changed in a copy of the work tree, the same command, 2026-12-25) the present circuit gives the following.

| seed | 1 | 2 | 3 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|
| ff_cold, +2 uA | -5.88% | -4.29% | -4.41% | -2.05% | -6.04% | -1.90% | -2.95% |
| ff_cold, -2 uA | +3.63% | +0.88% | -0.71% | +2.37% | +4.28% | +2.56% | +1.28% |

At ss_hot the eight seeds give +1.72 to +3.16% with -2 uA, against -0.59 to -1.92% with +2 uA. Every seed holds 5% with -2 uA, and the common-mode current moves the oscillation by up to 10% on seed 6 at ff_cold, against each seed's own cutoff found with the same current. Without mismatch at ff_cold, +2 uA moves the loop's AC zero by -1.6% at a fixed vctrl (filter probe of the start-up margin, 329 against 324 kHz). The path by which the common-mode current moves the test loop under mismatch (cmfb_in's trims, int1's diode and the test cross device all carry it) was not traced, and it is the next step for the osc_bt_mc_corners row.

## Open issues

Under mismatch at ff_cold two seeds of eight still run more than 5% slow at the 0.51 MHz setting (above). The excess of negative conductance is set against the rest of the loss on a1, which negres does not see, and an amplitude loop that trims the tail to the loss would hold it at every corner. With the source open the rest of a1 falls to about 0.35 uS, so the excess and the compression are largest in that case. The osc_amplitude bench, its tail sweep and the crossings were not run on the present circuit.
