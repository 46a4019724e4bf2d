# Loops and start-up

## Loop-gain bench

The loops bench opens each loop at one net and measures its return ratio by Tian's method, with the whole ladder, the test blocks and the source and load in place. The bench is a command (benches/loops.tcl) because the cut has to be made inside a cell. It copies the cell netlist that signoff hands it, moves the listed devices of one net onto a new net, and drives the cut with a zero-volt probe and a current probe in two AC runs per end of the control range.

| loop | cell | net cut | devices on the loop side |
|---|---|---|---|
| bias | bias | vcas | the replica's lower cascode |
| input common mode | cmfb_in | control | the four trim devices |

The return ratio is T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv the voltage ratio across the probe and Ti the current ratio on both sides of the injection point. A stand-in loop of one ideal transconductor with finite output and load impedances gave its exact loop gain at every frequency before the bench was written. That stand-in is not kept in the repository.

The margin is the least angle between T and -1 at any crossing of 0 dB, up or down. For an opened loop with no right-half-plane pole this is the usual 180 degrees plus the phase at the crossover. A loop with such a pole can cross more than once with a rising phase, and the same angle is then its margin, but closed-loop stability has to come from a transient (the start-up bench).

## Common-mode null of the ladder

The first loop runs on the first whole-circuit revision gave bias_pm_lo 40.3 deg and cmfb_pm_hi 7.2 deg at tt (cmfb_pm_hi 9.8 deg at ss_hot). The opened input common-mode loop had a loop phase that rose from 0 to 189 degrees while its gain fell, which is the sign of a right-half-plane pole. Every coupling branch adds +g in common mode, and a1 holds only the diode device of int1, so with the trim gates cut the ladder's common mode is unstable on its own. The closed loop still settled in the start-up bench, but its gain crossed -180 degrees only 3.4 dB above unity near 2.5 MHz.

A common-mode load on int1 (the diode and cross pair that int5 already has, two fingers) removed the pole on that revision. In a scratch copy of the ladder at tt, the margins became bias_pm_lo 89.8, bias_pm_hi 91.3, cmfb_pm_lo 57.4 and cmfb_pm_hi 128.9 deg, and every loop phase started at 0 and fell.

On the revision with the replica-pair map and the regulated stacks, with int3 as a schematic, the margins at tt were bias 139.5 and 75.6 deg, step converter 81.4 and 59.6 deg, and input common mode 74.1 and 92.2 deg. With the extracted int3 in its place, the input common-mode margins fell to 8 to 16 deg at all four corners, while the bias and step-converter margins stayed at 53.7 deg or more (loops bench, 2026-12-23). Opened at the trim gates, the loop again has a real right-half-plane pole near 2 kHz (its phase rises from 100 Hz on) and a complex pair near 150 kHz, so its phase crosses 180 degrees above unity gain and the margin read at the 0 dB crossing says little. The closed loop is well damped: a common-mode current into a1 gives a response that peaks only 1.5 to 3 dB above its DC value at tt and ss_cold, with int3 extracted or as a schematic, and the start-up bench settles within 10 us at every corner. More common-mode load at the ends (three fingers on int1, four on int5) did not move the extracted margins (12.2 and 8.4 deg at tt). The rows cmfb_pm_lo and cmfb_pm_hi stay pending until the ladder's common mode is stable with the loop opened.

## Start-up

The start-up bench ramps the supply and iref together from zero over 10 us and starts the transient from that dead state, so no operating point is assumed. It records the common mode of every node pair and vcas at both ends of the control range. On the first whole-circuit revision every one of them was within 10 mV of its final value by the end of the ramp at all four corners (settle_us = 0, `signoff sim signoff/lpf.toml startup`, 2026-12-23).

After the bias block was rebuilt around the replica pair, the same bench gave 31 us at ss_cold (limit 20 us). For about 25 us after the ramp vcas crept up at 5 mV/us while every node pair sagged towards ground, then the loop snapped into place. With the replica off, vbp and node_b sit near the supply, the followers put the OTA's PMOS input pair above its common-mode range, and its starved tail leaves about 40 nA for the 8 pF on vcas. The transient operating point that ngspice falls back on could stop inside this slow state, which is how the testcode bench at ff_cold once found a cutoff of 1.28 MHz at the 2.5 MHz end of the range. A sense copy of one replica finger now pulls a node low against a 0.15 uA sink while the replica is off, and that node turns on a 1 uA PMOS pull-up into vcas. The running replica's finger carries more than the sink at every corner, so the pull-up is off in operation, and vbp and vcas at tt, ss_cold, ss_hot and ff_cold moved by less than 10 uV. The settling became 6.2, 4.2, 9.5 and 3.1 us at tt, ss_cold, ss_hot and ff_cold.

The fixture's supply stays a plain DC source. With a PWL supply in the shared fixture, the transient operating point that ngspice falls back on failed at ss_cold in the channels search, so the ramp lives in the start-up deck alone.
