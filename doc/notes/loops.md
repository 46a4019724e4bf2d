# Loops and start-up

## Loop-gain bench

The loops bench opens each loop at one net and measures its return ratio by Tian's method, with the whole ladder, the test blocks and the source and load in place. The bench is a command (benches/loops.tcl) because the cut has to be made inside a cell. It copies the cell netlist that signoff hands it, moves the listed devices of one net onto a new net, and drives the cut with a zero-volt probe and a current probe in two AC runs for each loop. It does so at both ends of the control range and at the 2.5 MHz setting, whose control voltage the deck finds first with the shared control-voltage search.

| loop | cell | net cut | devices on the loop side |
|---|---|---|---|
| bias | bias | vcas | the replica's lower cascodes |
| step converter | bias | step_out | the V-to-I device xmvn |
| input common mode | cmfb_in | control | the four trim devices |

The return ratio is T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv the voltage ratio across the probe and Ti the current ratio on both sides of the injection point. A stand-in loop of one ideal transconductor with finite output and load impedances gave its exact loop gain at every frequency before the bench was written. That stand-in is not kept in the repository.

The fixture's input sources (iinp, iinn) carry a differential AC drive for the response benches. The loops deck sets it to zero before its first AC run, so that the probe is the only excitation. With the drive on, any unbalance between the two halves of the ladder adds part of the filter's differential response to the voltage and current at the cut, and the formula above no longer gives the return ratio.

The bias loop's DC gain is the return ratio at the lowest frequency of the run (10 Hz), printed as bias_dc_lo_db, bias_dc_hi_db and bias_dc_wcdma_db. The lock of g_eff to the reference current is off by about 1 / (1 + T), so the rows bias_gain_lo, bias_gain_hi and bias_gain_wcdma ask for 34 dB, an error near 2%, at every corner. A loop whose phase at 10 Hz lies nearer 180 than 0 degrees gives no figure, and its row fails as not measured.

The margin is the least angle between T and -1 at any crossing of 0 dB, up or down. For an opened loop with no right-half-plane pole this is the usual 180 degrees plus the phase at the crossover. A loop with such a pole can cross more than once with a rising phase, and the same angle is then its margin, but closed-loop stability has to come from a transient (the start-up bench).

## Common-mode null of the ladder

The first loop runs on the first whole-circuit revision gave bias_pm_lo 40.3 deg and cmfb_pm_hi 7.2 deg at tt (cmfb_pm_hi 9.8 deg at ss_hot). The opened input common-mode loop had a loop phase that rose from 0 to 189 degrees while its gain fell, which is the sign of a right-half-plane pole. Every coupling branch adds +g in common mode, and a1 holds only the diode device of int1, so with the trim gates cut the ladder's common mode is unstable on its own. The closed loop still settled in the start-up bench, but its gain crossed -180 degrees only 3.4 dB above unity near 2.5 MHz.

A common-mode load on int1 (the diode and cross pair that int5 already has, two fingers) removed the pole on that revision. In a scratch copy of the ladder at tt, the margins became bias_pm_lo 89.8, bias_pm_hi 91.3, cmfb_pm_lo 57.4 and cmfb_pm_hi 128.9 deg, and every loop phase started at 0 and fell. These runs, like every loops run before the input drive was switched off, had the drive on, so their figures may be disturbed as well. The load on int1 stays in any case, because the operating point needs it (note on the ladder, section Operating point in the control-voltage search).

On the revision with the replica-pair map and the regulated stacks, with int3 as a schematic, the margins at tt were bias 139.5 and 75.6 deg, step converter 81.4 and 59.6 deg, and input common mode 74.1 and 92.2 deg. With the extracted int3 in its place, the input common-mode margins fell to 8 to 16 deg at all four corners, while the bias and step-converter margins stayed at 53.7 deg or more (loops bench, 2026-12-23). The loop phase then rose from about 100 Hz while the gain fell, which looked like a right-half-plane pole near 2 kHz, followed by a complex pair near 150 kHz. More common-mode load at the ends (three fingers on int1, four on int5) did not move the extracted margins (12.2 and 8.4 deg at tt). The closed loop was well damped all along. A common-mode current into a1 gave a response that peaked only 1.5 to 3 dB above its DC value at tt and ss_cold, with int3 extracted or as a schematic, and the start-up bench settled within 10 us at every corner.

## Input drive during the loop runs

The low input common-mode margins with the extracted int3 came from the bench, not from the ladder. On the revision that carries the 20 ns operating-point fallback, the loops bench at tt gave 11.4 and 8.3 deg with the extracted int3 and 78.7 and 94.4 deg with int3 as a schematic (`signoff sim signoff/lpf.toml loops --corner tt --samples 0`, with and without `--schematic`, 2026-12-23). The loops deck left the fixture's differential input drive on during its AC runs, and the ladder's differential response to it is about 49 kV per ampere at a1 at low frequency. The extracted int3 is not balanced between its halves (ap carries 185.3 fF and an 102.3 fF, lead has 27.7 fF to vss on the an side, and each output bus couples to the t or h node of a branch that feeds another node pair), so its wiring capacitance turns part of that response into common mode, which reaches the sense pair and the cut. This part grows with frequency and, at vctrl = 1.0 V, bends the measured ratio from a few hundred hertz on, which is what read as a right-half-plane pole. The schematic's traces were disturbed less but not spared. At vctrl = 1.0 V their phase jumped by about 200 degrees near 160 kHz, and at 0.1 V near 1.8 MHz, in step with the cutoff.

The extracted netlist has the schematic's devices finger for finger, and the DC loop gains are the same to four digits (4.68 and 22.46 dB at the two ends at tt), so only the wiring capacitance differs. Before the cause was found, the loops deck at tt with the extracted int3 was run by hand with parts of that capacitance removed and with common-mode loads added, the input drive still on (scratch runs, 2026-12-23):

| change to the loops deck at tt, extracted int3 | cmfb_pm_lo | cmfb_pm_hi |
|---|---|---|
| none | 11.4 deg | 8.3 deg |
| all int3 wiring capacitance removed | 78.6 deg | 94.4 deg |
| couplings removed, capacitance to vdd and vss kept | 71.5 deg | 90.7 deg |
| couplings of the four output buses removed | 40.1 deg | 41.2 deg |
| couplings of the t nodes removed | 11.2 deg | 19.1 deg |
| all capacitance of the booster gates removed | 7.0 deg | 6.9 deg |
| couplings of ap and an removed | 7.4 deg | 7.1 deg |
| couplings to the bias nets removed | 10.5 deg | 8.1 deg |
| every capacitance except those of lead balanced between the halves | 8.2 deg | 8.3 deg |
| common-mode load of two fingers on a3 | 12.9 deg | 10.7 deg |
| common-mode load of two fingers on a2, a3 and a4 | 18.5 deg | 16.2 deg |
| input drive off, no other change | 112.4 deg | 58.5 deg |

Balancing every capacitance except those of lead did not help, which points at lead's 27.7 fF to vss as unbalance enough by itself. That was not tested on its own. With the loop held open for AC (a large series inductor at the cut and a large capacitor to ground) and a common-mode current into a1 as large as the input drive, the common-mode response of every node pair was the same within 1% up to 1.6 MHz with and without the int3 wiring capacitance, and its phase fell steadily from its DC value at every node pair. The layout therefore adds no right-half-plane pole to the ladder's common mode.

The loops bench now switches the drive off. With the extracted int3 every input common-mode loop phase starts at 0 and falls, and the gain crosses 0 dB once (loops bench, `signoff sim signoff/lpf.toml loops --samples 0`, one corner a run, 2026-12-23, crossovers read at 20 points a decade):

| corner | cmfb_pm_lo | cmfb_pm_hi | crossover, lo and hi | bias_pm_lo, hi | step_pm_lo, hi |
|---|---|---|---|---|---|
| tt | 112.4 deg | 58.5 deg | 11, 18 MHz | 104.5, 114.5 deg | 81.5, 59.8 deg |
| ss_hot | 138.7 deg | 73.0 deg | 5, 14 MHz | 130.4, 121.2 deg | 86.0, 67.5 deg |
| ss_cold | 105.2 deg | 55.4 deg | 13, 22 MHz | 96.8, 57.8 deg | 74.7, 45.0 deg |
| ff_cold | 94.0 deg | 52.2 deg | 18, 22 MHz | 109.1, 79.2 deg | 75.1, 49.1 deg |

The lowest margin, 52.2 deg at ff_cold and vctrl = 1.0 V, leaves 7 deg over the 45 deg row. The bench change leaves the ladder as it was, and the channels bench at tt on the same tree gave 0.63, 0.72 and 0.88 dB of ripple and 44.2, 45.1 and 46.0 dB of attenuation at the 0.51, 0.87 and 2.5 MHz settings (`signoff sim signoff/lpf.toml channels --corner tt --samples 0`, 2026-12-23). The loops bench with int3 as a schematic was not run again with the drive off, nor were the start-up bench, mismatch samples or the crossings.

## Bias loop gain

The first run of the bench with the DC gains, on the circuit of 4f44f0b (`signoff sim signoff/lpf.toml loops --corner CORNER --samples 0`, one corner a run, 2026-12-24), gave the following.

| corner | bias_dc_lo | bias_dc_wcdma | bias_dc_hi |
|---|---|---|---|
| tt | 40.2 dB | 43.9 dB | 53.5 dB |
| ss_cold | 45.6 dB | 46.3 dB | 59.7 dB |
| ss_hot | 13.3 dB | 24.7 dB | 49.2 dB |
| ff_cold | 46.2 dB | 49.3 dB | 57.2 dB |

A scratch copy of the bench that also wrote the ratios between the loop's nodes split the 13.3 dB at ss_hot and vctrl = 0.1 V into -3.6 dB from vcas to the replica pair's difference (node_b against vbp), -1.3 dB in the followers and 18.1 dB in the OTA. At vctrl = 1.0 V the same three were 7.9, -1.3 and 42.5 dB. The OTA's output mirror reached vcas through a 60 kohm rppd resistor, with a 0.7 pF capacitor across it, that carried the 3.6 uA of the output leg. With vcas at 0.66 V and the supply at 1.08 V, the mirror's output device had 0.18 V across it against a saturation voltage of 0.24 V. It worked in triode, and the resistor then set the OTA's output resistance. Since the mirror is a current source wherever it is saturated, the resistor and capacitor had no effect on the loop at the other corners.

The mirror now drives vcas directly and stays saturated up to about 0.85 V at 1.08 V. The replica-pair stage is lower at the top of the range for two reasons that remain. The pair's current difference changes with VDS as the reference current over VDS, which is 0.27 V there at ss_hot, and at 1.08 V the replica's upper NMOS cascode works in triode with its booster at the supply, because vbp (0.49 V at ss_hot and ss_cold) leaves the stack too little voltage.

| change (loops bench, 2026-12-24) | corner | bias_dc_lo | margins |
|---|---|---|---|
| series resistor and capacitor removed | ss_hot | 13.3 to 35.3 dB | bias_pm_lo 117.8 to 116.7 deg |
| series resistor and capacitor removed | ss_cold | 45.6 to 53.6 dB | bias_pm_hi 66.0 to 65.2 deg |
| also the node_b resistor doubled (rhigh 80u in place of 40u) | ss_hot | 35.3 to 40.4 dB | bias_pm_hi 119.1 to 73.8 deg |
| also the node_b resistor doubled | ss_cold | 53.6 to 69.9 dB | bias_pm_hi 65.2 to 25.2 deg |

The node_b resistor sets the pair stage's gain at both ends, and with the crossover near 8 MHz at vctrl = 1.0 V it cost too much margin, so it stays at 40u.

Present figures, on the circuit of 89b792d with the step converter change below (same command, one corner a run, 2026-12-24; the crossings through benches/outside.toml):

| corner | bias_dc lo, wcdma, hi | bias_pm lo, wcdma, hi | step_pm lo, wcdma, hi | cmfb_pm lo, wcdma, hi | vctrl at 2.5 MHz |
|---|---|---|---|---|---|
| tt | 43.4, 46.0, 54.4 dB | 124.5, 124.5, 135.4 deg | 85.7, 83.2, 69.5 deg | 108.2, 90.9, 57.6 deg | 0.139 V |
| ss_cold | 52.5, 51.6, 62.1 dB | 110.9, 119.8, 65.5 deg | 80.6, 78.5, 58.9 deg | 95.3, 84.6, 54.2 deg | 0.125 V |
| ss_hot | 36.3, 40.7, 50.5 dB | 125.3, 127.4, 119.3 deg | 89.2, 87.5, 75.0 deg | 129.0, 114.3, 71.2 deg | 0.125 V |
| ff_cold | 47.7, 50.4, 57.9 dB | 123.2, 130.5, 84.2 deg | 80.9, 77.2, 61.3 deg | 93.2, 75.3, 51.6 deg | 0.155 V |
| ff_cold_pw | 51.8, 53.8, 62.2 dB | 117.0, 129.4, 56.8 deg | 79.2, 76.1, 54.5 deg | 95.1, 81.4, 52.1 deg | 0.134 V |
| ff_hot_lv | 33.8, 37.7, 34.1 dB | 115.3, 115.3, 113.2 deg | 93.9, 87.5, 77.0 deg | 127.1, 98.4, 60.2 deg | 0.157 V |
| ss_hot_pb | 32.2, 37.7, 46.1 dB | 109.9, 113.1, 111.0 deg | 90.5, 87.9, 78.1 deg | 128.5, 106.0, 70.8 deg | 0.148 V |

Every row holds at the four sign-off corners, the least being bias_gain_lo at ss_hot with 2.3 dB to spare. Two crossings fall short of 34 dB, where no row applies: ss_hot_pb at vctrl = 0.1 V and ff_hot_lv at both ends. At ff_hot_lv and vctrl = 1.0 V, vcas sits at 0.24 V, below the OTA's output range: its output cascode has 0.09 V against a saturation voltage of 0.14 V and its folding sink 0.15 V against 0.17 V (scratch operating point, 2026-12-24). At ss_hot_pb and vctrl = 0.1 V the scratch copy of the bench gave -10.2 dB for the replica-pair stage against -3.6 dB at ss_hot, with 43.7 dB in the OTA. The rhigh resistor between node_b and vbp is 25% lower with best-case passives, which accounts for about 2.5 dB of that. The rest was not traced.

## Step-converter margin

The step converter's loop had 45.0 deg at ss_cold and 39.8 deg at the crossing ff_cold_pw, both at vctrl = 1.0 V (loops bench on the circuit of 4f44f0b, 2026-12-24). There the step current is largest, so the V-to-I device's transconductance and the loop's crossover (2.0 MHz at ff_cold_pw) are highest. The non-dominant pole is that of the sense node, fifteen rhigh units of 0.5u/10u (about 400 kohm, 500 kohm with worst-case passives) against the input gate and the mirror's drain, and the loop's phase fell from -136 deg at 1.8 MHz to -175 deg at 3.5 MHz.

The fifteen units and the five of the gate-step string are now 1u/10u, half the resistance, so the step current doubles. The V-to-I device is twice as wide, so its current density stays the same and its transconductance doubles against the halved resistance. The loop's DC gain stays near 44 dB (43.8 against 44.1 dB at ff_cold_pw and vctrl = 1.0 V), its crossover moves from 2.0 to 2.2 MHz, and the sense node's pole moves an octave up. step_pm_hi went from 39.8 to 54.5 deg at ff_cold_pw and from 45.0 to 58.9 deg at ss_cold (loops bench, 2026-12-24), and the least step-converter margin over the four corners and three crossings is now 54.5 deg. The ratio of the two strings, which sets the step, is unchanged, but the 2.5 MHz setting moved from vctrl = 0.138 to 0.134 V at ff_cold_pw. The extra current is about 1 uA in each of four branches at vctrl = 1.0 V.

## Start-up

The start-up bench powers the filter up from zero and compares each record with the circuit's own operating point at the case's final sources, taken in the same deck. Each source carries its final DC value for the operating point and its ramp for the transient, and the kept operating point is moved to the case's control voltage as in the other benches, with test_en low, and then solved once with the case's own sources. The transient then starts from zero (uic), so no operating point is assumed. The records hold the common mode of every node pair, vcas, vbp and the step converter's output (xbias.step_out).

| case | vctrl | supply and iref | test_en | record |
|---|---|---|---|---|
| ramp_hi | 1.0 V | both ramp from zero over 10 us | low | 60 us |
| ramp_lo | 0.1 V | both ramp from zero over 10 us | low | 60 us |
| iref_late | 0.1 V | supply over 10 us, iref from 20 to 30 us | low | 80 us |
| test_mode | 1.0 V | both ramp from zero over 10 us | follows the supply | 60 us |

A record has settled once a2 to a5 stay within 10 mV of vref and a1, vcas, vbp and step_out within 10 mV of their own operating-point values. The time counts from the end of the last ramp, and settle_us is the slowest over the four cases, each of which is also printed. A signal still outside its band in the last fifth of its record has not settled, its case counts the whole record after the ramp (50 us), and the bench names it on stderr, so a bias that never starts fails the 20 us row with a figure.

a1 is held to its own operating point because the fixture pushes 2 uA of common-mode current into each input, and the input common-mode loop then holds a1 9.4 to 18.5 mV above vref over the four corners and both ends (operating points of the start-up bench on 89b792d). That loop's sense pairs and trims are diode-loaded current mirrors, so its gain is a transconductance of about 0.1 mS a side and not an integrator. At ss_hot and vctrl = 1.0 V, a1 sat 18.5, -1.5 and -21.4 mV from vref with +2, 0 and -2 uA (scratch operating points, 2026-12-24). a2 to a5 sit up to 8.5 mV from vref at the operating point (a2 at ss_hot and vctrl = 1.0 V), so their band is narrower on one side.

Figures of `signoff sim signoff/lpf.toml startup --corner CORNER --samples 0`, 2026-12-24, on 32da2d8 with the circuit of 89b792d, with the run time of each corner:

| corner | ramp_hi | ramp_lo | iref_late | test_mode | settle_us | slowest signal | run time |
|---|---|---|---|---|---|---|---|
| tt | 0.85 us | 6.09 us | 1.11 us | 0.43 us | 6.09 us | vcas, ramp_lo | 4.7 min |
| ss_cold | 0.91 us | 5.54 us | 3.47 us | 0.59 us | 5.54 us | vcas, ramp_lo | 5.0 min |
| ss_hot | 2.09 us | 11.57 us | 8.71 us | 1.27 us | 11.57 us | vcas, ramp_lo | 4.3 min |
| ff_cold | 0.39 us | 1.67 us | 0.77 us | 0.09 us | 1.67 us | vcas, ramp_lo | 4.6 min |

At the end of every record each signal lay within 0.01 mV of its operating-point value, and within 2.7 mV in test mode, where a1 and a2 oscillate. The figures below 3 us move by up to 1.5 us between runs with the cases in another order (ramp_hi at ss_cold 2.41 and 0.91 us), because a2 and a3 sit 6 to 7 mV from vref there and their small swings after the ramp cross the band's edge at slightly different times. With the kept point walked between 1.0 and 0.1 V in test mode, Newton failed at every step at ff_cold, each fallback took about 40 s and the bench took 7.8 to 9.5 min there, so the walk runs with test_en low.

The earlier figures in this section came from a bench that took each record's own last sample as its settled value. A bias that never starts has flat records and read 0 us there. On the first whole-circuit revision every signal was within 10 mV of its last sample by the end of the ramp at all four corners (settle_us = 0, 2026-12-23).

After the bias block was rebuilt around the replica pair, the same bench gave 31 us at ss_cold (limit 20 us). For about 25 us after the ramp vcas crept up at 5 mV/us while every node pair sagged towards ground, then the loop snapped into place. With the replica off, vbp and node_b sit near the supply, the followers put the OTA's PMOS input pair above its common-mode range, and its starved tail leaves about 40 nA for the 8 pF on vcas. The transient operating point that ngspice falls back on could stop inside this slow state, which is how the testcode bench at ff_cold once found a cutoff of 1.28 MHz at the 2.5 MHz end of the range. A sense copy of one replica finger now pulls a node low against a 0.15 uA sink while the replica is off, and that node turns on a 1 uA PMOS pull-up into vcas. The running replica's finger carries more than the sink at every corner, so the pull-up is off in operation, and vbp and vcas at tt, ss_cold, ss_hot and ff_cold moved by less than 10 uV. The settling against each record's last sample became 6.2, 4.2, 9.5 and 3.1 us at tt, ss_cold, ss_hot and ff_cold.

The pull-up speeds the start but does not keep the chip alive. With its gate on vdd, in a scratch copy of the circuit of 89b792d with 400 us records at vctrl = 1.0 V (2026-12-24), the bias still started from the OTA's starved tail: vbp left the supply and the loop snapped into place about 34 us after the ramp at ss_cold, and within 5 us at ss_hot. The planted fault for the start-up row (tests/faults/dead_bias.patch) therefore puts the pull-up's drain on vbp instead of vcas. While the sense node is low the pull-up then holds vbp at the supply against the replica, which keeps the sense node low, and the block stays dead. At the end of the 60 us records of ramp_hi, vbp sat at 0.91 to 1.25 V, vcas at 0.19 to 0.26 V and a2 within 5 mV of ground at the four corners. The operating point is that of the unbroken circuit, since the pull-up is off there. In a copy of 89b792d with the patch applied (and the start-up deck of 32da2d8 at all corners but tt), `signoff sim signoff/lpf.toml startup --corner CORNER --samples 0` printed settle_us = 50 at tt, ss_cold, ss_hot and ff_cold, with 24 signals named on stderr at each corner (2026-12-24).

The fixture's supply stays a plain DC source. With a PWL supply in the shared fixture, the transient operating point that ngspice falls back on failed at ss_cold in the channels search, so the ramp lives in the start-up deck alone.

### Start-up transient at ff_cold on the ladder of six fingers

In the sign-off run of f4286b0 the startup bench gave no figure at ff_cold: three of its four transients stopped with "timestep too small" at inp about 6.1 us into the supply ramp, with vdd near 0.8 V, and only the case with iref 20 us late finished. On the bias branch before the ladder's new fingers and cascodes it had finished. The case at vctrl = 1.0 V alone (`signoff sim signoff/lpf.toml startup --corner ff_cold --samples 0` on scratch copies, 2026-12-24) stopped in the same way with a 20 ns maximum step, with reltol 1e-3 and with rshunt = 1e12, and finished with maximum steps of 5 and 10 ns. The bench now holds the step to 10 ns, which takes about 2 minutes a case at ff_cold against 3 with 5 ns. The cause at inp was not traced.
