# Loops and start-up

## Loop-gain bench

The loops bench opens each loop at one net and measures its return ratio by Tian's method, with the whole ladder, the test blocks and the source and load in place. The bench is a command (benches/loops.tcl) because the cut has to be made inside a cell. It copies the cell netlist that signoff hands it, moves the listed devices of one net onto a new net, and drives the cut with a zero-volt probe and a current probe in two AC runs per end of the control range.

| loop | cell | net cut | devices on the loop side |
|---|---|---|---|
| bias | bias | vcas | the replica's lower cascode |
| input common mode | cmfb_in | control | the four trim devices |

The return ratio is T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv the voltage ratio across the probe and Ti the current ratio on both sides of the injection point. A stand-in loop of one ideal transconductor with finite output and load impedances gave its exact loop gain at every frequency before the bench was written. That stand-in is not kept in the repository.

The fixture's input sources (iinp, iinn) carry a differential AC drive for the response benches. The loops deck sets it to zero before its first AC run, so that the probe is the only excitation. With the drive on, any unbalance between the two halves of the ladder adds part of the filter's differential response to the voltage and current at the cut, and the formula above no longer gives the return ratio.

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

## Start-up

The start-up bench ramps the supply and iref together from zero over 10 us and starts the transient from that dead state, so no operating point is assumed. It records the common mode of every node pair and vcas at both ends of the control range. On the first whole-circuit revision every one of them was within 10 mV of its final value by the end of the ramp at all four corners (settle_us = 0, `signoff sim signoff/lpf.toml startup`, 2026-12-23).

After the bias block was rebuilt around the replica pair, the same bench gave 31 us at ss_cold (limit 20 us). For about 25 us after the ramp vcas crept up at 5 mV/us while every node pair sagged towards ground, then the loop snapped into place. With the replica off, vbp and node_b sit near the supply, the followers put the OTA's PMOS input pair above its common-mode range, and its starved tail leaves about 40 nA for the 8 pF on vcas. The transient operating point that ngspice falls back on could stop inside this slow state, which is how the testcode bench at ff_cold once found a cutoff of 1.28 MHz at the 2.5 MHz end of the range. A sense copy of one replica finger now pulls a node low against a 0.15 uA sink while the replica is off, and that node turns on a 1 uA PMOS pull-up into vcas. The running replica's finger carries more than the sink at every corner, so the pull-up is off in operation, and vbp and vcas at tt, ss_cold, ss_hot and ff_cold moved by less than 10 uV. The settling became 6.2, 4.2, 9.5 and 3.1 us at tt, ss_cold, ss_hot and ff_cold.

The fixture's supply stays a plain DC source. With a PWL supply in the shared fixture, the transient operating point that ngspice falls back on failed at ss_cold in the channels search, so the ramp lives in the start-up deck alone.
