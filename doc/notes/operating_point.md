# Operating point: design failures

## Transient fallback that failed at ff_cold

After the replica pair became four units a side, the clean-clone sign-off run gave no ripple or attenuation figures at ff_cold: at vctrl = 0.264 V in the channels bench's search, Newton, gmin stepping and source stepping all failed, and ngspice's fallback, a transient from a dead circuit, stopped with "Transient op failed, timestep too small" and a NaN on every node.

Cause, from scratch runs of `op` from a dead circuit (a throw-away script, not kept in the project) over vctrl = 0.1 to 1.0 V in 0.05 V steps at tt, ss_cold, ss_hot and ff_cold, with the whole filter:

- The DC solution itself is unique: the transient, where it finishes, lands on the Newton solution.
- Newton with gmin and source stepping fails at 1 of 19 points at tt, 2 at ss_cold, none at ss_hot and 5 at ff_cold. The failures move from point to point with any small change (a shorter node_b resistor, one long gate-step resistor instead of five units, a weaker start-up pull-up), so no circuit change removed them all; the bias block alone converged at all 76 points with its five gate-step rhigh units replaced by one or two longer ones, but the whole filter then still fell back at 7 of 76 points (8 without the change).
- The fallback with its default first step of 100 ns failed at every point at tt and ff_cold when it was forced (`optran 0 0 0 100n 10u 0`), with the trouble on node iref at the first step. At ss_cold and ss_hot it finished, which is why the earlier revisions, whose failing points fell only at the slow corners, never showed it.
- The fallback's default 10 us is also too short: forced with a 10 ns first step and 10 us, it finished everywhere but left vcas up to 68 mV (ss_hot) and 23 mV (tt) short of the Newton solution at vctrl = 0.1 V, where the bias loop still slews. A bench that fell back there read a wrong cutoff without any warning beyond sign-off's note.

Fix: every bench includes benches/op.inc, which sets the fallback to a 20 ns first step and 60 us (`optran 1 1 1 20n 60u 0`). Forced at all 76 points with first steps of 10, 20 and 30 ns and 60 us, the transient finished everywhere and matched Newton's vcas within 0.24 mV each time, the largest at ff_cold, vctrl = 0.15 V, where Newton had itself fallen back; with 50 ns it failed again at 10 of 19 points at tt and at all 19 at ff_cold. 20 ns keeps a factor of 2.5 from that edge. Newton still runs first; a fallback costs 45 s of a bench's time with 10 ns and 21 to 23 s with 30 ns (one point, vctrl = 0.1 V, at tt and ff_cold); 20 ns was not timed alone.

With the 10 ns fallback, `signoff sim signoff/lpf.toml channels --corner ff_cold --samples 0` fell back 11 times in its search and gave 0.71, 0.82 and 1.08 dB of ripple and 44.3, 45.2 and 46.2 dB of attenuation at the three settings, in 14.7 minutes.

## Test code without a figure

The same clean-clone run left the testcode bench without a code at tt, ss_cold and ff_cold. With the 20 ns fallback in place, the bench at ff_cold still read 1.15 MHz at vctrl = 0.1 V, where the channels bench reads 3.81 MHz. The testcode deck drove vctrl from one PWL source whose first point was a default of 0.3 V, and the searches set its DC value with alter. Newton takes that DC value, but the transient fallback evaluates the source's time function at its first point, so every search step that fell back saw 0.3 V whatever the search had set. That gave the wrong cutoff at the top of the range at ff_cold (the 2.5 MHz setting then seemed outside the range), and at tt and ss_cold three tries at different control voltages returned the same 1.05 or 0.88 MHz, and the search gave up after twelve steps.

The testcode and recovery decks now put the searched voltage on a DC source (vctl) and the run's steps on a PWL source in series (vrun), whose levels stay at zero until alterparam sets them after the search. The testcode bench at ff_cold then found all three settings and printed codes of 1254, 732 and 260, errors of -1.33, -1.09 and -2.90% (`signoff sim signoff/lpf.toml testcode --corner ff_cold --samples 0`, 2026-12-23). It fell back six times in its searches and took 24 minutes.

## Transient fallback that stalled on the reference node

With the triode device of each replica unit built as four series levels, the clean-clone sign-off run again gave no ripple or attenuation figures at ff_cold. In the dect search of the channels bench, at one control voltage, Newton, gmin stepping and source stepping failed, and the 20 ns fallback stopped with "Transient op failed, timestep too small" and NaN on every node. The search alone (`signoff sim` of a copy of the channels deck that runs only the search, ff_cold, 2026-12-23) repeats the failure at the same step. The fallback starts from a dead circuit and applies the 5 uA reference current at once, and the iref node then carried only the gate of the reference diode, the same node that the earlier 100 ns fallback had stalled on.

Fix: a 1.4 pF MIM capacitor (xciref) from iref to vss in the bias block. With it, the same search fell back nine times and finished every time, and `signoff sim signoff/lpf.toml channels --corner ff_cold --samples 0` fell back 17 times, failed none, and gave 0.82, 1.00 and 1.23 dB of ripple and 44.9, 45.7 and 46.6 dB of attenuation in 1073 s (2026-12-23). The capacitor has no effect on any DC solution, so the Newton failures themselves remain. A ramp of the fallback's sources (`optran 1 1 1 20n 60u 10u`) was also tried at one point. It finished, but with vref at 0.247 V against 0.496 V from the run without the ramp, so the ramp is not used.

## Overload transients of the dr bench at ss_cold

At ss_cold the dr bench's transients at 15 and 20 uA of input, about twice the full scale, stop with "Timestep too small" and "trouble with node iref" at 2.79 and 3.17 us. The operating points of these runs converged without the fallback. The stop stays at the same time with the 1.4 pF capacitor on iref and with the reference resistor shorted (vref and iref one net), so the node only names where Newton gave up. Its cause was not traced. The dr row is open, and the 2 to 11 uA transients, which bracket the 1% full scale, finish.

In the clean-clone sign-off run of the revision with the iref capacitor (2026-12-23), the dr bench at ff_cold also stopped, in one of its transients at 21.9 us of 24 us, again naming iref. The run before the capacitor had given 50.9 dB at ff_cold. Whether the capacitor caused this stop was not tested. The dr bench now runs amplitudes up to 13 uA, and its transients finish at ss_cold and ff_cold (note on the dynamic range).


## Cost of the operating point at ff_cold

The whole-circuit operating point rarely converges by Newton's method alone. At tt, dynamic gmin stepping finishes it in 5 to 12 s (16 of 19 operating points of one testcode search). At ff_cold, Newton and gmin stepping both fail at almost every control voltage below about 0.6 V, and the operating point costs 55 to 80 s, of which about 35 s go to the failed gmin stepping before source stepping and the fallback finish. This is most of the run time of every bench at ff_cold. Scratch scans of `op` over the control range (a throw-away deck with the filter and the fixture, `signoff sim` at tt and ff_cold, 2026-12-23) tried the following, and none is used.

| change | result |
|---|---|
| itl1 = 1000 | ff_cold: one fallback fewer in six points |
| gminsteps = 100, srcsteps = 100, or gminsteps = 4 | spice3 gmin stepping fails at every point at both corners, 38 to 50 s each |
| gminfactor = 2 or 3 | ff_cold: every point falls back, 54 to 73 s |
| gmin = 1e-10 or 1e-11 | ff_cold: every point falls back, and 1e-10 moves vcas by 0.6 mV |
| rshunt = 1e12 | ff_cold: every point falls back |
| reltol = 1e-3 for the operating point | Newton still fails at tt and at ff_cold |
| nodesets on 34 bias and ladder nodes from the previous control voltage | Newton still fails at tt |
| no gmin stepping (`optran 1 0 1`) | ff_cold: 40 to 55 s a point, but at tt every point falls back |
| no source stepping (`optran 1 1 0` or `1 0 0`) | the fallback fails (NaN) |
| KLU in place of Sparse 1.3 | Newton 40% faster at tt, but the fallback failed at 2 of 13 points at ff_cold and once in a testcode search at tt |

The fallback starts from the state that source stepping leaves, which is why it fails without source stepping. With KLU, a direct fallback (`optran 0 0 0`) and 1 Tohm from every node finished at 8 of 8 points, but a transient step on KLU took 22 ms against 21 ms on Sparse 1.3 (6 us of test oscillation at tt), so KLU gains nothing in the transients either.

## Fallback after a transient

The osc bench ran its source-open transient right after the one with the 500 kohm source, so that transient's operating point started from the end of the first one. At ff_cold, at the control voltage found with a 1% search tolerance (0.1585 V), the fallback then stopped with "timestep too small" and "trouble with node inp" (`signoff sim signoff/lpf.toml osc --corner ff_cold --samples 0`, 2026-12-23). The same operating point in a fresh circuit (a scratch deck with the filter, the fixture, the 5 Mohm source and that control voltage) finished with first steps of 10, 20 and 30 ns, in 94, 64 and 52 s. The osc bench now resets the circuit before the source-open transient.

The clean-clone sign-off run of the revision with the shared search (2026-12-23, 2403 s) then lost every ripple and attenuation figure at ff_cold. In the channels bench, the operating point of the eighth load case (0.87 MHz setting, -2 uA of common-mode current, load at 0.70 V) fell back after the search and seven other load cases had run in the same circuit, and the fallback stopped with "timestep too small". A scratch deck that ran only the two load cases before it from a fresh circuit converged at both, with first steps of 10, 20 and 30 ns, so the failure could not be repeated without the bench's whole history. The cause is not known. Both failures came after other analyses in the same circuit, and the same operating points finished from a fresh circuit, while scans of up to thirteen operating points in one circuit never failed. The channels bench now resets the circuit before each of its twelve load cases, as the osc bench does before its source-open case. That did not help: in the next run at ff_cold a different load case (2.5 MHz setting, +2 uA, 0.70 V) stopped in the same way from a freshly reset circuit, while a scratch deck that ran the same operating point alone finished with first steps of 10, 20 and 30 ns, and with the fallback run alone (`optran 0 0 0`).

Every failure met in this note came from a fallback that followed failed Newton, gmin and source stepping, and the fallback run alone has finished at every point tried: the 76 forced points of the first scan with 10, 20 and 30 ns, four control voltages at ff_cold in the later scans, and the load case above. At ff_cold it also costs less, 30 to 35 s against 55 to 80 s. op.inc therefore runs the fallback alone when the supply is above 1.3 V, which is ff_cold and the crossing ff_cold_pw, and keeps Newton and gmin stepping first at the other corners, where gmin stepping finishes most operating points in 5 to 12 s. This rests on those trials, not on a known cause. That mode was later replaced by a first operating point at the top of the range (below).

## Nodesets from the kept operating point

Most of the sign-off run's time went into operating points: in the clean-clone run of 144a674 every operating point of every bench started with gmin stepping or the transient fallback, because Newton from a dead circuit never converged, and the channels bench alone spent about 5000 s of bench time over its twelve runs. A scratch deck at tt, vctrl = 0.5 V (`signoff sim` of a copy of the fixture, 2026-12-24) showed:

| start of Newton | result |
|---|---|
| a dead circuit | fails; gmin and source stepping fail; the fallback finishes in 46 s |
| a second `op` right after the first, same control voltage | the same: ngspice starts every operating point from a dead circuit and does not use the previous solution |
| nodesets on every node of the filter, from the solution at 0.5 V | converges in 0.1 s |
| the same nodesets, op at 0.45 V and at 0.3 V | converges in 0.1 s |
| the same nodesets, op at 0.1 V | fails, then the fallback |
| nodesets on the 31 nodes of the lpf cell itself, or on all nodes but one block's (the bias block, or the input common-mode, comparator and negative-conductance blocks) | fails |
| nodesets on the resistors' thermal nodes alone | fails |

So Newton needs a start near the solution on every node, and then converges over a factor of at least 1.67 in the control voltage. ngspice reads nodesets only when it parses the circuit, so they are parameters: `make nodesets` writes build/nodesets/nodesets.inc, with a parameter and a `.nodeset` for each of the 317 nodes inside xlpf (benches/nodesets.tcl, from the schematic netlists; the extracted int3 has one net more, which gets none), switched on by nodeset_on, and keep.inc, which copies the nodes of the current `op` into those parameters. benches/op_keep.inc runs `op`, keeps its nodes and resets the circuit, which applies them, and benches/op_move.inc moves the kept point to a new control voltage in steps of at most 1.6 times. Each try of the control-voltage search moves the kept point to its control voltage first, so its ac analysis starts from nodesets at its own solution; a try costs about 2.6 s at tt (0.45 s for the op, 0.25 s to keep, 1.1 s for the reset, 0.7 s for the ac run). Once a point is kept, op.inc's fallback-only mode at ff_cold gives way to Newton first.

The channels bench no longer resets the circuit before each load case; each load case's operating point starts from the kept point at its setting. Its figures did not move: at tt 0.778, 0.943 and 1.105 dB of ripple and 44.93, 45.70 and 46.47 dB of attenuation, the same to four digits as in the sign-off run of 144a674, and at ff_cold 0.82, 1.00 and 1.23 dB and 44.9, 45.7 and 46.6 dB. Run times, `signoff sim signoff/lpf.toml BENCH --corner CORNER --samples 0` with up to six runs beside it (2026-12-24), against the same benches in the clean-clone sign-off run of 144a674 with seven beside them:

| bench | corner | before | after | fallbacks after |
|---|---|---|---|---|
| channels | tt | 380 s | 116 s | 0 |
| channels | ff_cold | 972 s | 131 s | 1 (the first op) |
| osc | tt | 268 s | 283 s | 0 |
| osc | ff_cold | 456 s | 296 s | 1 |
| dr | tt | 406 s | 370 s | 0 |
| power | tt | 81 s | 89 s | 0 |
| dr | ff_cold | 763 s | 447 s | 1 |
| testcode | ff_cold | 1084 s | 706 s | 1 |
| channels, eight mismatch seeds and tt, six at a time | tt | 3209 s of bench time for the seeds | 244 s in all | 2 |
| loops, ends in turn with the kept point moved between them | tt | 55 s | 39 s | 0 |
| loops, the same | ff_cold | 255 s | 58 s | 1 (the first op) |

The osc, dr and power benches are bounded by their transients, which the nodesets do not shorten. The loops margins (tt 106.9, 134.4, 109 and 57.6 deg, ff_cold 109.1, 84.7, 94.2 and 51.6 deg) and the osc, dr, power and testcode figures were the same as in that sign-off run (osc at ff_cold -1.78 and -1.80%, dr 52.49 dB at tt and 50.93 dB at ff_cold, power 0.728 mW, codes at ff_cold 258, 754 and 1303), and each seed's ripple and attenuation at the 0.51 MHz setting agreed with that run's within 0.0001 dB.

In the clean-clone sign-off run of 507457d (2026-12-24) the bench run times summed to 9112 s, against 15044 s in that of 144a674, and the test command took 1454 s against 2228 s. The longest benches were testcode at ff_cold (757 s) and at the three other corners (686 to 694 s), then dr at ff_cold (457 s). The clean-clone sign-off run of 37ab8ba, which adds the model, counter, reset, flow and xschem benches and two faults, took 1601 s in all (spec 1455 s, faults 122 s), and its longest bench was testcode at ff_cold (921 s).

## The integ bench with the schematic core at ss_hot

For the datasheet's schematic column the integ bench was run with int3 as its schematic (`signoff sim signoff/lpf.toml integ --corner ss_hot --samples 0 --schematic`, 2026-12-24). Its operating point at vctrl = 0.1 V failed: Newton, gmin and source stepping failed and the transient fallback stopped at iref with "timestep too small". Revision 144a674 does the same, so the nodesets did not cause it. The fallback run alone finished, but it is no stand-in here. The bench holds the integrator's near-lossless node pair at vref through 1e15 H servo inductors, which carry no current in a transient, and with the fallback alone the extracted core at ss_hot read 48.1 dB at the top of the range against 49.7 dB from Newton's operating point. A fallback-only first operating point in every bench was tried for this and taken out again for the same reason, and because it made the loops bench at tt take 424 s against 55 s. The rows judge the extracted core, which converges at every corner, so the schematic figure at ss_hot was left open on the pending list. The first operating point at the top of the range (below) closed it.

For the same reason the integ bench and the model bench's block decks must take their operating point from Newton. At ff_cold op.inc gives every bench's first operating point to the fallback alone, and so the integ bench there read 49.78 and 61.34 dB from a transient operating point. The integ bench now sets Newton first at every corner, and gives 49.86 and 61.37 dB at ff_cold, where gmin stepping converges (`signoff sim signoff/integ.toml integ --corner ff_cold --samples 0`, 2026-12-24). The model bench's block decks were tried the same way at ff_cold, but there gmin and source stepping failed and the fallback followed anyway, later than before, so they keep the fallback alone at ff_cold, and the model's parameters at ff_cold come from a transient operating point with the servo open. For the integ bench the two operating points differed by 0.08 dB of gain at ff_cold.

## First operating point at the top of the range

The sign-off run of 2a4f8e1 still noted a transient operating point in six benches at ff_cold, because op.inc gave the first operating point of every bench there to the fallback alone, and the model bench's block decks took theirs from the fallback with the servo open. Scratch decks with the whole filter and the extracted int3 (the channels fixture, `op` from a dead circuit with Newton first, 2026-12-24) showed where a dead circuit converges:

| corner | vctrl | result | time |
|---|---|---|---|
| ff_cold | 0.15, 0.2, 0.3, 0.45, 0.6 V | gmin and source stepping fail, then the fallback | 68 to 97 s |
| ff_cold | 0.1, 0.8 V | converges after dynamic gmin stepping | 18 s |
| ff_cold | 1.0 V | dynamic gmin stepping | 14 s |
| tt, ss_cold, ss_hot, three mismatch samples at tt | 1.0 V | dynamic gmin stepping | 7 to 9 s |

So benches/op_move.inc now takes the first operating point of a bench at vctrl = 1.0 V and keeps it, and moves from there to the goal in its usual steps of at most 1.6 times. The search tries the top end of the range first, so that it starts where the first point is kept. op.inc sets Newton first at every corner and no longer reads the supply. The int3 fixture of the integ bench and of the model bench's block deck (the bias block, int3 and the nodes between them, 119 nodes) gets nodesets of its own from benches/nodesets.tcl (build/nodesets/integ_nodesets.inc and integ_keep.inc, parameters nsi_*). Both decks walk from 1.0 V down to each control voltage they measure, in steps of at most 1.6 times, keeping each operating point, so the servo inductors hold their DC current at every point.

Results, `signoff sim CONFIG BENCH --corner CORNER --samples 0` on 2026-12-24 with three to four runs beside each, none of which fell back to a transient:

| bench | corner | before | after |
|---|---|---|---|
| channels | ff_cold | 204 s in the sign-off run of 2a4f8e1 | 128 s, ripple and attenuation the same to four digits (1.233 dB, 44.91, 45.75, 46.58 dB) |
| tune | ff_cold | 104 s in the same run | 58 s, fc_min 0.4118 MHz and fc_max 4.237 MHz |
| integ, extracted | tt, ss_cold, ss_hot, ff_cold | 49.86 and 61.37 dB at ff_cold, 42.64 and 49.66 dB at ss_hot | the same to four digits |
| integ, int3 as schematic | ss_hot | no operating point | 42.63 and 49.66 dB |
| integ, int3 as schematic | tt | 47.3 and 58.0 dB (the datasheet's schematic column) | 47.28 and 58.01 dB |
| model | tt | +0.73, +0.69 and +1.12% | the same |
| model | ff_cold | +0.85, +0.88 and +1.19% from the fallback with the servo open, 265 s in the sign-off run of 2a4f8e1 | +1.38, +1.18 and +1.37%, 109 s |
| loops | ff_cold | 109.1, 84.7, 94.2 and 51.6 deg | the same, 39 s |
| osc | ff_cold | -1.787 and -1.807%, 240 s in the sign-off run of 2a4f8e1 | -1.786 and -1.808%, 162 s |
| dr | ff_cold | 50.93 dB, 353 s in the same run | 50.93 dB, 287 s |
| startup | ff_cold | 3.09 us in the same run | 3.77 us, 61 s, then 3.05 us with the start below |

The startup bench's transient started from the operating point at zero supply. That point came from gmin stepping after this change, where it had come from the fallback alone, which left the node pairs' common mode at about 4 mV in place of 1.6 mV and moved the settling time at ff_cold from 3.09 to 3.77 us. At ss_cold gmin and source stepping failed on it, and the fallback followed (clean-clone sign-off run of 2420b2c). The transient now starts with every node at zero (`uic`), as a dead circuit does, with no operating point at all, and gives 3.05 us at ff_cold and 10.29 us at ss_cold against 10.32 us before (`signoff sim signoff/lpf.toml startup --corner CORNER --samples 0`, 2026-12-24). The limit is 20 us.

The clean-clone sign-off run of 2420b2c still fell back at three more operating points, all in the channels bench (ss_cold and two mismatch samples at tt): the first load case with -2 uA of common-mode current, whose operating point started from the kept point at +2 uA. A scratch copy of the bench for the mismatch sample at tt repeated it. Keeping a point at each sign before its load cases removed those, but the sign-off run of 218f05a fell back once more, at the step from +2 to -2 uA of the eighth mismatch sample, and a walk through zero then fell back at ss_cold where the next setting's move started from the point kept at -2 uA while the sources had been reset to +2 uA. The common-mode current is now a parameter of the fixture (icm in benches/ports.inc), which a reset keeps, so every kept point is a solution at the present current. The channels bench walks it through zero to the other sign at each setting and back at the next. `signoff sim signoff/lpf.toml channels --corner tt --samples 8` and `--corner ss_cold,ff_cold,ss_hot` (2026-12-24, 430 and 246 s with eight runs at a time) fell back nowhere and gave every ripple and attenuation of the sign-off run of 218f05a to the digits it prints. The xschem bench's two decks, which had both fallen back at vctrl = 0.5 V, now move their operating point there from 1.0 V as well (note on the xschem view).
