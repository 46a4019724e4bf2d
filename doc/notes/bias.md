# Bias block design notes

## Tuning map

The map locks g_eff of the unit branch to a reference current over a gate step, so the cutoff follows a current and a resistor ratio rather than the triode devices' beta. Two replicas of the unit share vcas. The first has its triode gate on vref and its PMOS source as the diode that sets vbp. The second has its gate at vref + dV, its PMOS source copies the first's current, and 0.625 uA more comes from two iref units in series. The OTA holds the second replica's node at vbp through two matched NMOS followers, so both PMOS stacks see the same voltages, and the current difference of the pair, which is g_eff dV, equals the reference current.

The step is dV = I_step R_s with I_step = (tap - V_off) / R_v, where tap = 4/11 vctrl comes from the rhigh divider, R_s is five and R_v fifteen rhigh units of 1u/10u (R_v about 200 kohm at tt), and V_off (about 5 mV) is set by half an iref unit across an rppd resistor between the tails of the converter's input pair. g_eff is then 0.625 uA over a fixed fraction of vctrl, and only the MIM corner and the lock's residual errors move the cutoff at a given vctrl. The cutoff falls as vctrl rises. The offset stretches the step from a ratio of 10 to 12 over the control range (9.7 mV to 116 mV at tt), which the 10% MIM corners and the source loading at the bottom of the range need.

The step current enters the string at the second replica's gate and is sunk again at vref, so the vref diode carries none of it. The first replica stays exactly on vref, so vbp copies a branch at its own node voltage and every node pair sits within 10 mV of vref (a1 within 19 mV with 2 uA of common-mode current).

### Spread arithmetic

At 2.5 MHz the first-cut map needed VDS = 218 mV at ss_hot and 87 mV at ff_cold, a ratio of 2.5, because g = beta VDS. The candidates give the following factors on VDS or g (sheet resistance from the kit's corners, temperature from -40 and 85 C against 27 C).

| map | ss_hot | ff_cold | ratio |
|---|---|---|---|
| divider of one type | 1 | 1 | 1 |
| iref through rppd (wcs 1.10, bcs 0.90, +170 ppm/K) | 1.11 | 0.89 | 1.25 |
| iref through rhigh (wcs 1.25, bcs 0.75, -2300 ppm/K) | 1.08 | 0.87 | 1.25 |
| rhigh over rppd divider | 0.98 | 0.97 | 1.0 |
| g_eff locked to iref over a step from vctrl | beta drops out | | MIM 1.1 / 0.9 |

With a range of 2.75 / 0.45 = 6.1 needed at every corner, the locked map needs about 6.1 x 1.22 plus the lock's own spread, which fits in the control range. The resistor maps leave most of the factor of 2.5 in the cutoff.

### Tune bench

| corner | fc_min (vctrl = 1.0 V) | fc_max (vctrl = 0.1 V) |
|---|---|---|
| tt | 0.346 MHz | 3.66 MHz |
| ss_cold | 0.320 MHz | 3.25 MHz |
| ss_hot | 0.299 MHz | 3.28 MHz |
| ff_cold | 0.408 MHz | 4.14 MHz |

`signoff sim signoff/lpf.toml tune --corner CORNER --samples 0` on the circuit of 89b792d, 2026-12-24, with int3 extracted. The bottom is 9% below 0.45 MHz at ff_cold and lower at the other corners by the MIM and lock spread. On the revision with the capacitors' lead resistors (2026-12-23) the same bench gave 0.360, 0.325, 0.308 and 0.427 MHz at the bottom and 3.60, 3.19, 2.91 and 4.05 MHz at the top. The top rose most at ss_hot, where the bias loop had too little gain to hold the lock (note on loops and start-up, section Bias loop gain).

## Loops

The loops bench measures both loops of the block with the whole ladder, and the main loop's DC gain, at both ends of the range and at the 2.5 MHz setting. Its figures and the changes they led to are in the note on loops and start-up (sections Bias loop gain and Step-converter margin). The first checks, before that bench existed, are kept below.

Both loops were checked with the whole ladder at both ends of the control range, with a series voltage source at each OTA input (the main loop driven differentially at both inputs), in scratch decks that are not kept as benches in the repository.

| corner | main loop, vctrl 0.1 / 1.0 V | step converter, 0.1 / 1.0 V |
|---|---|---|
| tt | 133 / 89 degrees | 83 / 65 degrees |
| ss_cold | 126 / 63 degrees | 77 / 55 degrees |
| ss_hot | 145 / 105 degrees | 87 / 72 degrees |
| ff_cold | 127 / 75 degrees | 77 / 57 degrees |

These are from the revision with the capacitors' lead resistors (2026-12-23). The phase at low frequency is within 0.2 degrees of zero in every case, so both loops feed back negatively.

A 10 us supply ramp with the whole ladder settled vcas and the replica VDS at every corner and both ends of the range, within 1 mV of VDS of the operating point, and every node pair within 10 mV of vref (scratch transient of 80 us on the revision with the capacitors' lead resistors). The start-up bench now checks this against the operating point at every corner.

## Problems met

**Single-input loop break.** Breaking only the input that senses the second replica left the first replica's path closed, which on its own is positive feedback, and the loop gain read 0 dB. Both inputs must be driven together.

**Converter output range.** A PMOS V-to-I device driven from a five-transistor OTA with PMOS inputs near 30 mV could not be turned down, because the OTA output cannot rise above its tail. The converter now drives an NMOS into a PMOS diode, and the copies come from that diode.

**Converter offset.** The converter's load mirror saw drain voltages 0.1 V apart at the low end, which put sense 4 mV above the tap. The load now runs at the density of the NMOS at the top of the cutoff range, where the step is smallest, and the remaining offset is part of V_off.

**Offset resistor type.** An rhigh offset resistor put V_off at 20 mV at ss_cold and 8 mV at ss_hot, because of its temperature coefficient. rppd holds it within 10%.

**Centred step.** With the replicas at vref - dV/2 and vref + dV/2, vbp copied a branch below vref, and every node pair settled up to 41 mV below vref at the bottom of the range (tt). The first replica now sits on vref.

**Loop break elements.** Breaking the loop with 1e9 H and 1 F let the operating point fall back to an unsettled transient solution at ff_cold, which read as positive feedback. Series injection keeps the closed loop's operating point.

**Compensation.** With boosters in the replicas, the main loop's crossover rose to 7 to 11 MHz and its margin fell to 30 degrees at ss_cold and vctrl = 1.0 V. The vcas capacitor is now 8 pF. The converter needed 5 pF on its output for the pole of its 380 kohm sense node near 1 MHz. That node is now about 200 kohm (below).

**OTA output in triode.** The output mirror reached vcas through a 60 kohm resistor that carried the leg current, with a capacitor across it. At 1.08 V and vctrl = 0.1 V, where vcas rises to 0.66 V at ss_hot, the mirror's output device left saturation and the main loop had 13.3 dB of DC gain. The mirror now drives vcas directly, which gave 36.3 dB there with the margins unchanged.

**Converter margin at its largest current.** The sense node of fifteen 0.5u/10u units put a pole near the converter's crossover at vctrl = 1.0 V, and its margin was 39.8 deg at the crossing ff_cold_pw. Units of 1u/10u, twice the step current and a V-to-I device twice as wide keep the loop gain and move that pole an octave up, for 54.5 deg.

**Folding sink ratio.** The NMOS folding sinks at L = 2u carried 2.7 times their diode current instead of 2 times (drain-induced barrier lowering in weak inversion). The diode, sinks and the fixed cascode gate's sink use L = 4u.

## Known limits

- At 1.08 V and the top of the cutoff range the replica stacks have too little voltage. vbp sits at 0.49 V at ss_hot and ss_cold, so the upper NMOS cascode works in triode and its booster's output is at the supply. The main loop keeps 36.3 dB there at ss_hot.
- The crossings fall short of the 34 dB that the rows ask at the sign-off corners: ff_hot_lv with 33.8 and 34.1 dB at the two ends, where vcas at vctrl = 1.0 V (0.24 V) lies below the OTA's output range, and ss_hot_pb with 32.2 dB at vctrl = 0.1 V (note on loops and start-up, section Bias loop gain).
- The second replica carries more current than the first and degenerates differently, so the pair reads a branch's g_eff within 4% at the top of the range but 15 to 23% low at the bottom, at every corner alike (scratch lock runs on the final revision).
- cmfb_in keeps the first cut's fixed cascode gate (vbpc_aux), because its 10 uA trims would leave saturation under the tracking vbpc.
- The whole filter's operating point at ff_cold converged only through ngspice's transient fallback until int1 got its common-mode load (see the ladder note). The start-up pull-up on vcas is described in the note on loops and start-up.

## Mismatch of the replica pair

At the top of the range the gate step is only about 10 mV, so the threshold mismatch of the two replicas' triode devices, about 2.5 mV for a unit of five 0.4u/2u fingers, moves the lock by a quarter. Over eight seeds at tt the highest cutoff spread from 2.04 to 4.76 MHz around 3.56 MHz, and two seeds could not reach the 2.5 MHz setting, so the channels and osc benches found no control voltage for them (`signoff sim signoff/lpf.toml channels --corner tt`, 2026-12-23). Each side of the pair is now four units in parallel, and the reference current four times 0.625 uA. The first cut of this change drew each unit's triode device as five fingers of 1.6u/8u (the branch finger's W/L), and the figures in the rest of this paragraph come from it. The loop gain rose fourfold with the units, so the vcas capacitor went from 8 to 32 pF (bias margins 105 and 114 deg at tt, 96 and 58 deg at ss_cold). The highest cutoff of seven seeds then lay between 3.18 and 4.59 MHz around 3.49 MHz. Longer devices in the step converter narrowed it further (3.05 to 4.06 MHz) but cut its loop margin to 20 to 30 deg, and the start-up bench then did not settle, so they were not kept.

A 1.6u/8u finger is not the branch's device, and at the same bias it carries more current than five 0.4u/2u fingers. Because the first replica sets vbp, every branch was overfed and the a2 pair sat 33 to 90 mV above vref at the 2.5 MHz setting over the four corners. At ss_hot this put the branches' PMOS sources and cascodes in triode and made the test oscillation run 8.5% fast (see "Test-mode blocks", section "Long replica fingers at the 2.5 MHz setting"). Each unit's triode device is now four series levels of twenty 0.4u/2u fingers. That is the W/L of one unit and the gate area of the 1.6u/8u fingers, built from the branch's own finger. The pairs a2 to a5 are back within 7 mV of vref at the four corners (osc bench, 2026-12-23), and the cutoff at vctrl = 0.1 V rose from 2.71 to 3.20 MHz at ss_hot. The mismatch runs over seven seeds and the tune, loops and start-up benches were not run again on the stacked device.
