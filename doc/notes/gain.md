# Integrator gain stack

The DC gain of a lossless integrator is g_eff over the loss of its node. With the cross device cancelling the diode device, the loss is the output conductance of the PMOS stack and of the NMOS stack that drain into the node. Every branch is the unit of five fingers below, and the bias replicas copy it finger by finger.

| device | a finger | gate |
|---|---|---|
| pmos source | 3.2u/2u | vbp |
| pmos cascode | 6.4u/2u | vbpc, which follows the branch current |
| upper nmos cascode | 0.8u/1u | its booster |
| booster | 1u/1u, source on the triode drain | middle node |
| booster load | 0.5u/4u | vbb, about 40 nA |
| lower nmos cascode | 2u/1u | vcas |
| triode device | 0.4u/2u | the node |

The upper cascode is a regulated cascode. Its booster senses the middle node against the triode drain and drives the cascode gate, so the lower cascode always keeps the booster's gate-source voltage (about 0.2 V) across it, from about 25 mV of triode VDS at the bottom of the range to 250 mV at the top. vbpc comes from a copy of the replica's NMOS stack into a PMOS diode of a quarter of the source's W/L, which keeps the source just saturated from weak inversion at the bottom to 17 uA a unit at the top.

The loss split below comes from a scratch copy of the cell with 0 V sources in series with each side's drain, int3 at four fingers with its neighbours' nodes at vref, at ss_hot. "Top" and "bottom" are the ends of the control range with the highest and the lowest cutoff.

| step | pmos loss, top / bottom | nmos loss, top / bottom | integ gain_hi / gain_lo at ss_hot |
|---|---|---|---|
| first cut | 1.37 / 0.055 uS | 0.21 / 0.059 uS | 30.0 / 15.8 dB |
| nmos cascodes at L = 2 um | 1.40 / 0.061 uS | 0.17 / 0.045 uS | 30.3 / 18.5 dB |
| pmos source 3.2 um, cascode 3.2u/1u on the tracking vbpc | 0.41 / 0.012 uS | 0.17 / 0.045 uS | 38.4 / 23.9 dB |
| replica-pair tuning map (bottom VDS at ss_hot from 15 to about 40 mV) | 0.40 / 0.034 uS | 0.17 / 0.084 uS | 38.6 / 32.6 dB |
| booster on the upper nmos cascode (cascodes at L = 2 um) | | | 42.8 / 42.9 dB |
| nmos cascodes back at L = 1 um, booster kept, lead resistors | 0.37 / 0.032 uS | -0.050 / 0.004 uS | 43.4 / 42.6 dB |
| stacked replica triode (revision 4f44f0b) | 0.43 / 0.032 uS | -0.26 / 0.004 uS | 49.7 / 42.6 dB |
| pmos cascode 6.4u/2u, int3 at six fingers | 0.55 / 0.029 uS | -0.39 / 0.006 uS | 54.0 / 46.2 dB |

The gain figures are from `signoff sim signoff/lpf.toml integ --corner ss_hot` on the schematic, on the revision of each step (2026-12-23). Each row's loss figures come from the split run on the same revision; the booster row at L = 2 um had no split run. At the top of the range the booster slightly overcorrects the NMOS stack, whose output conductance turns negative, and the node's total stays at 0.32 uS.

## Gain in the ladder

In the ladder, int2's second output branch and int4's first also drain into a3, so the node carries the output conductance of 17 fingers of stack where int3 alone has 8. The integ bench measures int3 alone, as the locked rows hold it, and int3 with copies of int2 and int4 as lpf instantiates them (same fingers, capacitors and polarity, their own nodes held at vref), at both ends of the control range and at the control voltage of the 2.5 MHz setting. tests/integ.test fails when the bench's loads no longer match the instances that drain into a3 in lpf. The bench finds the 2.5 MHz setting on the whole filter with the channels search at 1% tolerance, and every operating point of its fixture starts from nodesets copied from the whole filter at the same control voltage (the seed file that benches/nodesets.tcl writes for the fixture integ_gain).

On the present ladder (4, 6, 6, 6, 6 fingers, 6.4u/2u PMOS cascodes, int3 extracted at six fingers) the a3 node carries 24 fingers of stack where int3 alone has 12, twice the loss. The sign-off run of f4286b0 (2026-12-24) and `make crossings` on the same revision give:

| corner | int3 alone, lowest / highest cutoff / 2.5 MHz | loaded, lowest / highest cutoff / 2.5 MHz |
|---|---|---|
| tt | 50.77 / 61.68 / 60.04 dB | 45.09 / 55.73 / 54.12 dB |
| ss_cold | 50.79 / 61.52 / 58.64 dB | 44.83 / 55.52 / 52.63 dB |
| ss_hot | 46.32 / 71.48 / 44.58 dB | 40.41 / 65.57 / 38.57 dB |
| ff_cold | 53.25 / 65.02 / 62.41 dB | 47.90 / 59.18 / 56.65 dB |
| ff_hot_lv (crossing) | 43.13 / 49.30 / 51.40 dB | 37.76 / 43.35 / 45.56 dB |
| ss_hot_pb (crossing) | 46.41 / 64.81 / 45.76 dB | 40.50 / 58.83 / 39.75 dB |
| ff_cold_pw (crossing) | 53.24 / 65.14 / 63.45 dB | 47.90 / 59.30 / 57.66 dB |

The worst loaded figure at the sign-off corners is 38.6 dB at the 2.5 MHz setting at ss_hot, where the upper NMOS cascode sits at the edge of saturation (headroom table below), and at the crossings 37.8 dB at the lowest cutoff at ff_hot_lv. The table that follows is the first run of the bench, on the ladder before this revision (3, 5, 4, 4, 4 fingers, 3.2u/1u cascodes).

| corner | vctrl, 2.5 MHz | int3 alone, lowest / highest cutoff / 2.5 MHz | loaded, lowest / highest cutoff / 2.5 MHz |
|---|---|---|---|
| tt | 0.1410 V | 47.30 / 58.01 / 56.18 dB | 40.99 / 51.52 / 49.71 dB |
| ss_cold | 0.1259 V | 46.29 / 56.59 / 54.23 dB | 39.78 / 50.06 / 47.69 dB |
| ss_hot | 0.1245 V | 42.64 / 49.63 / 42.73 dB | 36.17 / 43.09 / 36.19 dB |
| ff_cold | 0.1581 V | 49.86 / 61.37 / 58.64 dB | 43.79 / 54.95 / 52.27 dB |
| ff_hot_lv (crossing) | 0.1608 V | 41.09 / 47.29 / 48.72 dB | 35.09 / 40.80 / 42.31 dB |
| ss_hot_pb (crossing) | 0.1473 V | 42.69 / 49.83 / 43.64 dB | 36.22 / 43.29 / 37.10 dB |
| ff_cold_pw (crossing) | 0.1380 V | 49.87 / 61.59 / 59.64 dB | 43.80 / 55.17 / 53.26 dB |

The figures are from `signoff sim signoff/lpf.toml integ --corner CORNER --samples 0` (ff_cold from `signoff/integ.toml`, whose extracted core is the same, and the crossings from `benches/outside.toml`) on revision 6363186, int3 extracted, 2026-12-24. The load costs 6.0 to 6.9 dB, about the 6.5 dB that 17/8 predicts. The rows loaded_lo, loaded_hi and loaded_wcdma (at least 36 dB) are met at the four sign-off corners, with 0.17 dB to spare at ss_hot. At the crossing ff_hot_lv the loaded gain at the lowest cutoff is 35.1 dB.

The loss of every node shows in the filter's DC current gain, which the channels bench reads at 10 kHz, its lowest frequency, with +2 uA of common-mode input current and the load at 0.45 V. That case is the lowest of the four load cases everywhere. The others lie up to 0.21 dB higher, mostly from the sign of the common-mode current.

| corner | 0.51 MHz setting | 0.87 MHz setting | 2.5 MHz setting |
|---|---|---|---|
| tt | -1.62 dB | -1.01 dB | -0.38 dB |
| ss_cold | -1.52 dB | -0.95 dB | -0.39 dB |
| ss_hot | -1.79 dB | -1.16 dB | -0.73 dB |
| ff_cold | -1.69 dB | -1.05 dB | -0.40 dB |

These come from `signoff sim signoff/lpf.toml channels --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2` on revision f8c7a5a (2026-12-24, int3 extracted). The droop grows toward the lower cutoffs, where the integrators' DC gain is lower (int3 alone at tt has 56.2 dB at the 2.5 MHz setting and 47.3 dB at vctrl = 1.0 V).

At ss_hot the gain at the 2.5 MHz setting (42.7 dB) is close to that at the lowest cutoff, and 6.9 dB below that at vctrl = 0.1 V, only 0.02 V lower. There the upper NMOS cascode sits at the edge of saturation (headroom table below), so the node's loss moves steeply with the operating point. The old bench, which walked int3's operating point down from 1.0 V, read 49.66 dB at vctrl = 0.1 V against 49.63 dB with the seeded operating point, and 42.727 against 42.729 dB at 0.1245 V (a copy of the old deck with that control voltage added, ss_hot, 2026-12-24).

The bench takes 140 s at tt, 133 s at ss_cold, 117 s at ss_hot and 154 s at ff_cold, and 115 to 142 s at the crossings, with one other run beside it, against about 12 s before. The search on the whole filter takes about two thirds of it. The same deck runs in both configurations, so the two add about 17 CPU-minutes to a sign-off run.

## Headroom

The headroom bench (benches/headroom.sp, outside CI, `make headroom`) holds int3's node pairs at vref and offset by the same voltage (p sides up, n sides down), at the control voltages of the three settings that it finds on the whole filter, and prints VDS over VDSAT (the ratio, PSP's vds over vdss) of every unit device of the diode stack and of the second output branch. It needs the schematic core for the device parameters. The swing that 1.08 V admits is taken at ss_hot as the largest offset at which every device that is saturated at vref stays saturated, at each setting: 129 mV at the 0.51 MHz setting and 91 mV at 0.87 MHz, both set by the PMOS cascode on the raised side, and 7 mV at 2.5 MHz, set by the upper NMOS cascode on the lowered side. The other corners are run at those offsets. Their own largest offsets are 169, 141 and 40 mV at tt, 138, 117 and 37 mV at ss_cold, 137, 119 and 53 mV at ff_cold, and 194, 160 and 37 mV at ff_hot_lv.

Each cell gives the ratio at vref and at the offset, the lower of the two stacks and of the two sides (the stacks differ by at most 0.12). The triode device works in triode by design.

| corner | setting, vctrl | offset | pmos source | pmos cascode | upper nmos cascode | booster | booster load | lower nmos cascode | triode device |
|---|---|---|---|---|---|---|---|---|---|
| tt | bt, 0.671 V | 129 mV | 0.98 / 0.98 | 3.86 / 2.86 | 2.41 / 1.37 | 4.93 / 4.83 | 4.44 / 4.40 | 1.61 / 1.57 | 0.15 / 0.09 |
| tt | dect, 0.385 V | 91 mV | 1.04 / 1.03 | 3.44 / 2.78 | 2.10 / 1.42 | 5.19 / 5.10 | 4.09 / 4.06 | 1.57 / 1.52 | 0.22 / 0.16 |
| tt | wcdma, 0.142 V | 7 mV | 1.13 / 1.13 | 2.62 / 2.57 | 1.27 / 1.22 | 5.84 / 5.83 | 3.00 / 3.00 | 1.49 / 1.48 | 0.50 / 0.49 |
| ss_cold | bt, 0.604 V | 129 mV | 1.00 / 0.99 | 3.71 / 2.44 | 2.46 / 1.12 | 8.57 / 8.40 | 2.85 / 2.80 | 3.16 / 3.08 | 0.15 / 0.08 |
| ss_cold | dect, 0.342 V | 91 mV | 1.05 / 1.05 | 3.29 / 2.45 | 2.15 / 1.28 | 8.83 / 8.69 | 2.51 / 2.48 | 3.07 / 2.97 | 0.21 / 0.14 |
| ss_cold | wcdma, 0.127 V | 7 mV | 1.15 / 1.15 | 2.45 / 2.39 | 1.31 / 1.26 | 9.48 / 9.46 | 1.45 / 1.45 | 2.86 / 2.85 | 0.49 / 0.47 |
| ss_hot | bt, 0.579 V | 129 mV | 0.98 / 0.97 | 1.83 / 1.00 | 2.37 / 1.51 | 4.38 / 4.29 | 2.93 / 2.89 | 1.27 / 1.23 | 0.19 / 0.13 |
| ss_hot | dect, 0.339 V | 91 mV | 1.03 / 1.02 | 1.55 / 1.00 | 2.01 / 1.45 | 4.67 / 4.58 | 2.50 / 2.47 | 1.24 / 1.20 | 0.28 / 0.21 |
| ss_hot | wcdma, 0.126 V | 7 mV | 1.07 / 1.07 | 1.09 / 1.05 | 1.04 / 1.00 | 5.39 / 5.38 | 1.11 / 1.11 | 1.21 / 1.20 | 0.65 / 0.63 |
| ff_cold | bt, 0.798 V | 129 mV | 0.99 / 0.99 | 7.06 / 5.77 | 2.43 / 1.10 | 6.11 / 5.98 | 6.24 / 6.20 | 2.24 / 2.19 | 0.12 / 0.07 |
| ff_cold | dect, 0.445 V | 91 mV | 1.05 / 1.05 | 6.43 / 5.58 | 2.17 / 1.30 | 6.34 / 6.23 | 5.96 / 5.93 | 2.18 / 2.12 | 0.17 / 0.11 |
| ff_cold | wcdma, 0.161 V | 7 mV | 1.15 / 1.15 | 5.09 / 5.04 | 1.44 / 1.39 | 6.94 / 6.93 | 5.13 / 5.12 | 2.03 / 2.02 | 0.37 / 0.36 |
| ff_hot_lv | bt, 0.743 V | 129 mV | 0.96 / 0.96 | 2.53 / 1.68 | 2.37 / 1.50 | 2.76 / 2.69 | 4.13 / 4.10 | 0.68 / 0.66 | 0.16 / 0.11 |
| ff_hot_lv | dect, 0.433 V | 91 mV | 1.02 / 1.01 | 2.21 / 1.65 | 2.05 / 1.48 | 3.02 / 2.96 | 3.76 / 3.73 | 0.67 / 0.65 | 0.23 / 0.18 |
| ff_hot_lv | wcdma, 0.165 V | 7 mV | 1.12 / 1.12 | 1.58 / 1.55 | 1.21 / 1.17 | 3.69 / 3.68 | 2.61 / 2.61 | 0.67 / 0.67 | 0.52 / 0.51 |

The table is from `make headroom` on revision f8c7a5a (2026-12-24, 8.4 minutes, int3 as schematic). The PMOS source sits at 0.96 to 1.15 of its VDSAT at every corner and setting, and at 0.995 or less at the 0.51 MHz setting at every corner, since vbpc keeps it just saturated by design. At ss_hot the 2.5 MHz setting leaves the upper NMOS cascode at 1.04 with the node at vref, so the node cannot swing down by more than 7 mV there without losing it, and the PMOS cascode limits the upward swing to 129 and 91 mV at the lower settings. At the crossing ff_hot_lv the lower NMOS cascode is in triode at every setting (0.67 of its VDSAT), and this crossing also has the lowest gain of the table above. Scratch runs of the old int3 fixture with the schematic core at ss_hot (2026-12-24) put the upper NMOS cascode at 0.72 and the booster load at 0.58 at vctrl = 0.1 V, where the booster runs out of range; the bench itself does not run that control voltage.

The last two rows come from one split deck, a scratch copy of the integ bench whose int3 has 0 V sources in series with the drains of its diode and cross stacks and whose node pair is driven by a voltage, run with `signoff sim ... --corner ss_hot --schematic` on 2026-12-24. Their losses are per side of int3's own stacks, at four fingers and at six. Counted per finger, the longer cascode lowers the PMOS loss at the bottom of the range from 4.0 to 2.4 nS, and the PMOS share of the node's loss there from 88% to 82%.

## Loaded gain

In the ladder, a3 is also drained by int2's second and int4's first output branch, so its loss is that of int3's own stacks times (2 f3 + f2 + f4) / (2 f3), 17/8 at 3, 5, 4, 4, 4 fingers and 2 at 4, 6, 6, 6, 6. The figures below come from a scratch copy of the integ bench with those two branches added as integ_l instances whose own nodes are held at vref (`signoff sim ... integ_loaded --schematic --samples 0`, 2026-12-24). At tt and ff_cold its first operating point starts from static nodesets of a solution at another corner, and at ff_cold its walk starts at vctrl = 0.398 V (see the operating point of the integ bench below).

| corner | 3, 5, 4, 4, 4 fingers, pmos cascode 3.2u/1u | pmos cascode 6.4u/2u, same fingers | 4, 6, 6, 6, 6 fingers, 6.4u/2u |
|---|---|---|---|
| tt | not run | not run | 45.1 / 55.8 dB |
| ss_cold | not run | not run | 44.8 / 55.9 dB |
| ss_hot | 36.2 / 43.1 dB | 39.8 / 47.4 dB | 40.3 / 48.0 dB |
| ff_cold | not run | not run | 47.9 / 59.3 dB |
| ff_hot_lv (ff, 1.08 V, 85 C) | 35.1 / 40.8 dB | not run | 37.8 / 43.2 dB |

Each cell gives the gain at the lowest and at the highest cutoff (vctrl = 1.0 and 0.1 V). The aim is 40 dB at every corner and the limit 36 dB. The crossing ff_hot_lv stays below the aim, with the PMOS side in weak inversion at 85 C. int2 at eight fingers (a set of 4, 8, 6, 6, 6) gave 39.6 / 47.2 dB at ss_hot.

## Problems met

**Fixed cascode gate.** Raising the fixed vbpc (a 4u/1u diode at 2.5 uA) gave 21.1 dB at the bottom, but at the top the replica's cascode had too little gate drive for 17 uA, and vbp fell to 0.085 V (ss_hot, vctrl = 1.0 V, the old map). One fixed gate cannot serve a current range of more than ten to one. vbpc now follows the branch current through the copied NMOS stack.

**PMOS source in triode at the top.** At ss_hot with 1.6u/2u fingers, the source ran at 0.33 V of overdrive and had 0.294 V against a vdsat of 0.296 V, and the top gain stayed near 30 dB whatever the cascode length. Fingers of 3.2 um brought the top to 38.4 dB.

**Booster referenced to ground.** A booster with its source on vss held the middle node at 0.236 V while the triode VDS was 0.207 V at the ss_hot top of the range, so the lower cascode was in triode and fc_max at ss_hot fell to 2.65 MHz (tune bench). Its source now sits on the triode drain.

**Booster load on vbp.** With the booster loads biased from vbp, the operating point at tt and vctrl = 0.1 V settled with no current anywhere (vbp at the supply, every booster holding its cascode off). The loads now sit on their own gate, vbb, from iref.

**Boosters on switched stacks.** A stack that is off (the test cross stack and the common-mode load outside test mode, int3's first output branch in test mode) leaves its middle node between two off devices, and its booster then closes a loop around leakage alone. The operating point at ff_cold did not converge. The loads of those boosters now sit under a PMOS switch on the stack's own source gate (vbp_t, vbp_cm, vbp_n).

**No operating point for the integ bench at ff_cold_pw.** The bench took its first operating point at vctrl = 1.0 V from a dead circuit, and at the crossing ff_cold_pw Newton, gmin and source stepping failed and the transient fallback stalled at iref. The bias block alone does the same there (scratch decks from the bench's run deck, 2026-12-24): from a dead circuit it fails at 1.0 V, falls back at 0.8 V and converges by gmin stepping at 0.1 to 0.6 V, while with best-case resistors at the same process, supply and temperature it converges at 1.0 V in about a second. During gmin stepping ngspice flags a singular matrix at nodes of the rhigh strings of the step converter and the gate step, whose r3_cmc model warns that its voltage exceeds vmax. The solution itself is ordinary: a transient from a 10 us supply ramp settles with vref at 0.496 V, vcas at 0.283 V and node_b within 1.7 mV of vbp, as at ff_cold. The whole filter, whose bias block is the same, converges from a dead circuit at 1.0 V at this crossing. So the cause lies in the path from a dead circuit, not in the circuit, and the fixture now takes every operating point from nodesets copied from the whole filter's kept one at the same control voltage. The bench then reads 49.87 and 61.59 dB at ff_cold_pw, and its figures at tt, ss_hot and ff_cold stayed within 0.03 dB of the old bench's (section above).

**Excess phase of the long cascodes.** With both NMOS cascodes at L = 2 um, int3's transconductance lagged by 1.43 degrees at 2.5 MHz (tt, wcdma setting), against 0.75 degrees for the first cut, because the lower cascode's pole at the triode drain falls as 1/L squared. The channels bench gave 2.95 dB of ripple at the 2.5 MHz setting at tt and 2.64 dB at ss_hot. With the booster carrying the NMOS side, the cascodes went back to L = 1 um (0.81 degrees at that control voltage, 0.70 degrees at the one the channels bench finds), and the NMOS loss stays below an eighth of the PMOS loss.

**Operating point of the integ bench at ff_cold.** With the 6.4u/2u cascodes in int3 or in the replicas, the integ bench at ff_cold with int3 as a schematic finds no operating point at vctrl = 1.0 V, where it starts: Newton, gmin and source stepping fail, and the transient fallback stops with "timestep too small" at iref. A scan of operating points from a dead circuit (scratch deck) converged at 0.398 and 0.2 V only, and the old circuit converged at 1.0 V but failed at 0.8 V, so the start point was already marginal. A copy of the bench that starts at 0.398 V and walks up to 1.0 V and down to 0.1 V gives 53.2 / 65.1 dB. With int3 extracted (the layout still at four fingers) the bench converges and gives 49.9 / 61.4 dB. The bench's start point is not changed here.

**Excess phase of the longer cascode.** The 6.4u/2u cascode has four times the gate area of the 3.2u/1u one. At ff_cold, on the old fingers, the channels bench gave 0.90, 0.97 and 1.01 dB of ripple at the three settings against 0.84, 0.92 and 1.00 dB before, and 0.90, 0.98 and 1.02 dB with the new fingers (`signoff sim signoff/lpf.toml channels --corner ff_cold --schematic --samples 0`, 2026-12-24). At ss_hot the 2.5 MHz setting rose from 1.20 to 1.32 dB. In the bias block the replica cascodes' larger gate capacitance sits inside the loop: bias_pm_hi at ss_cold fell from 65.5 to 47.4 deg (loops bench, schematic), 48.9 deg of it with the replica cascodes changed alone.

## Open points

- Since the booster change, the whole filter's operating point at ff_cold converged only through ngspice's transient fallback, at every control voltage, while the bias block alone, and the bias block with int3, converged directly. The cause was the ladder's common-mode null, which the lower output conductance of the regulated stacks made worse. The common-mode load on int1 removed it (see the ladder note).
- At ss_hot the 2.5 MHz setting leaves the node 7 mV of downward swing before the upper NMOS cascode leaves saturation, and at ff_hot_lv the lower NMOS cascode is in triode at every setting (headroom table). The loaded gain at ff_hot_lv is 35.1 dB at the lowest cutoff. Both wait for the unit branch's next revision.
- At the ss_hot top the PMOS stack now carries the whole of the node's loss. Its headroom with the node at the top of its swing (vref + 0.2 V at 1.08 V) has not been simulated. With the node at vref (0.628 V) and vctrl = 0.1 V, int3's PMOS source has 0.247 V against a vdsat of 0.237 V and its cascode 0.205 V against 0.197 V, from operating points of a scratch copy of the integ bench at ss_hot (2026-12-24), so the cascode is in triode for most of a 0.2 V swing above vref. At vctrl = 1.0 V the source has 0.155 V against 0.164 V in weak inversion.
