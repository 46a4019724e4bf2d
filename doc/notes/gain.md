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

**Excess phase of the long cascodes.** With both NMOS cascodes at L = 2 um, int3's transconductance lagged by 1.43 degrees at 2.5 MHz (tt, wcdma setting), against 0.75 degrees for the first cut, because the lower cascode's pole at the triode drain falls as 1/L squared. The channels bench gave 2.95 dB of ripple at the 2.5 MHz setting at tt and 2.64 dB at ss_hot. With the booster carrying the NMOS side, the cascodes went back to L = 1 um (0.81 degrees at that control voltage, 0.70 degrees at the one the channels bench finds), and the NMOS loss stays below an eighth of the PMOS loss.

**Operating point of the integ bench at ff_cold.** With the 6.4u/2u cascodes in int3 or in the replicas, the integ bench at ff_cold with int3 as a schematic finds no operating point at vctrl = 1.0 V, where it starts: Newton, gmin and source stepping fail, and the transient fallback stops with "timestep too small" at iref. A scan of operating points from a dead circuit (scratch deck) converged at 0.398 and 0.2 V only, and the old circuit converged at 1.0 V but failed at 0.8 V, so the start point was already marginal. A copy of the bench that starts at 0.398 V and walks up to 1.0 V and down to 0.1 V gives 53.2 / 65.1 dB. With int3 extracted (the layout still at four fingers) the bench converges and gives 49.9 / 61.4 dB. The bench's start point is not changed here.

**Excess phase of the longer cascode.** The 6.4u/2u cascode has four times the gate area of the 3.2u/1u one. At ff_cold, on the old fingers, the channels bench gave 0.90, 0.97 and 1.01 dB of ripple at the three settings against 0.84, 0.92 and 1.00 dB before, and 0.90, 0.98 and 1.02 dB with the new fingers (`signoff sim signoff/lpf.toml channels --corner ff_cold --schematic --samples 0`, 2026-12-24). At ss_hot the 2.5 MHz setting rose from 1.20 to 1.32 dB. In the bias block the replica cascodes' larger gate capacitance sits inside the loop: bias_pm_hi at ss_cold fell from 65.5 to 47.4 deg (loops bench, schematic), 48.9 deg of it with the replica cascodes changed alone.

## Open points

- Since the booster change, the whole filter's operating point at ff_cold converged only through ngspice's transient fallback, at every control voltage, while the bias block alone, and the bias block with int3, converged directly. The cause was the ladder's common-mode null, which the lower output conductance of the regulated stacks made worse. The common-mode load on int1 removed it (see the ladder note).
- At the ss_hot top the PMOS stack now carries the whole of the node's loss. Its headroom with the node at the top of its swing (vref + 0.2 V at 1.08 V) has not been simulated. With the node at vref (0.628 V) and vctrl = 0.1 V, int3's PMOS source has 0.247 V against a vdsat of 0.237 V and its cascode 0.205 V against 0.197 V, from operating points of a scratch copy of the integ bench at ss_hot (2026-12-24), so the cascode is in triode for most of a 0.2 V swing above vref. At vctrl = 1.0 V the source has 0.155 V against 0.164 V in weak inversion.
