# Ladder and benches: design failures

## Integrator gain at the bottom of the control range

The int3 integrator had a DC current gain of only 21 dB at vctrl = 0.1 V (VDS near 14 mV) with single-finger cascodes of L = 1 um. The sg13_lv cascodes carry about 2 uA there, in weak inversion, and their intrinsic gain is 23 to 27 rather than the 50 the plan assumed. The five-finger unit raised the gain to 25 dB at the bottom and 46 dB at the top at tt. The regulated stack and the tuning map that took it above 40 dB at every corner are described in the notes Integrator gain stack and Bias block design notes.

## Wide devices against the replica

The first ladder drew each weighted device as one finger of scaled width. A single finger of twice the unit width carries a few percent less current per width, so the PMOS sources of the shared stacks under-fed their nodes. The int2 and int4 nodes sat 70 to 80 mV below vref and int5 120 mV above it at the 0.51 MHz setting. Every device is now a whole number of fingers of the replica's own finger, and node weights are rounded to fifths (0.6, 1.0, 0.8, 0.8, 0.8). All node pairs then sit within 10 mV of vref, and a1 within 17 mV with 2 uA of common-mode current of either sign.

## Capacitors sized without the node parasitics

Sizing the MIM capacitors from g_eff alone left the source's 0.5 pF and about 0.25 pF of device and wire capacitance per side in every node. The inductor nodes (int2, int4), with the smallest capacitors, were 8 to 10% too large and a1 about 20% too large, and the passband ripple at the 2.5 MHz setting was 1.54 dB. The capacitors are now sized net of those estimates, and the ripple at tt is 0.87, 0.83 and 1.36 dB at the three settings.

The ladder of 4, 6, 6, 6, 6 fingers was sized from measured parasitics. A scratch deck holds each node pair with its own integrator and the output branches that drain it, their other nodes at vref, the blocks that load it (cmfb_in, negres and the source on a1, osc_comp on a2, the output stage on a5) and the wire loads, and reads the capacitance across the pair at 2.5 MHz with the integrating capacitor at 1 um square. At tt it gave 0.42, 0.15, 0.12, 0.13 and 0.16 pF for a1 to a5 on the earlier ladder and 0.45, 0.20, 0.19, 0.20 and 0.23 pF on the new one. Each node's total (capacitor and parasitics) was scaled by its finger ratio, which keeps every node's time constant and the tuning map, and the capacitor is the total less the new parasitics, within 0.3% after rounding the side to 0.1 um. The side of int3's capacitor is 58.5 um, so each drawn quarter is 29.25 um, under the 30 um of the Magic generator.

## Phase lead of the integrating capacitors

After the regulated stack raised the integrator gain to 43 to 61 dB, the channels bench gave 1.69 dB of ripple at the 2.5 MHz setting at tt and 1.70 dB at ff_cold (1.23 dB at ss_hot), against 1.36 and 1.40 dB for the first cut. int3's transconductance lags by 0.70 degrees at 2.5 MHz (tt, wcdma setting), no more than the first cut's 0.75 degrees. The first cut's node loss gave each integrator about 1/A of phase lead near its unity-gain frequency, 0.57 degrees at 40 dB, and that cancelled most of the lag. At 50 to 60 dB the lead is gone and the last ripple peak grows.

Trimming capacitors did not hold across corners. C3 smaller by 4% brought tt to 1.43 dB but raised two of the four load cases at ff_cold from 1.49 to 1.65 dB, and C3 smaller by 6%, or C2 and C4 trimmed with it, made tt worse again (scratch AC runs at the control voltages that the channels bench found).

Every integrating capacitor now has an rppd resistor in series, sized for a time constant of 0.6 ns (2u wide, 1.09 to 3.73 um long). Its lead grows with frequency like the branches' lag. With it, the same scratch runs gave 0.92 dB at tt, 1.03 dB at ff_cold and 1.10 dB at ss_hot at the 2.5 MHz setting, and 0.83 dB at the 0.51 MHz setting at tt. Since the resistor and the MIM move together over the corners, the lead is 21% larger at the slow corners and 19% smaller at ff_cold. The channels bench without mismatch samples then gave at most 0.87, 0.99 and 1.11 dB of ripple at the three settings over the four corners, the worst at ff_cold, and at least 44.7 dB of attenuation (2026-12-23).

## Control-voltage search

Plain false position on ln(fc) kept one end of the bracket fixed and needed more than twelve steps at the 0.87 MHz setting. The Illinois variant halves the retained end's value when the same end is kept twice, and converges in four to six AC runs.

The search is written once (benches/search.inc) and included by every deck that needs a setting. It keeps every control voltage it has tried with its cutoff, runs the two ends of the range once for all settings, and starts each setting from the closest tries below and above it. Each deck sets the tolerance of the cutoff. It is 0.2% where the figures belong to the setting itself (channels, power and the benches outside CI), and 1% where they are taken against the cutoff that the search found (testcode, osc and dr). The search's AC runs span 10 kHz to 10 MHz at 40 points a decade, enough for the highest cutoff of the range at ff_cold (3.8 MHz). The cutoff goes nearly as 1 / vctrl over the range, so the false position runs on ln(vctrl). At tt the channels bench then runs 24 operating points and AC analyses in place of 34, its figures stay within 0.01 dB of the run before, and the testcode bench's search needs 8 AC runs in place of 18 (`signoff sim signoff/lpf.toml channels --corner tt --samples 0` and the same for testcode, 2026-12-23).

## Dynamic range

The first cut reaches 50.6 dB at the 2.5 MHz setting at tt (full scale 7.6 uA rms at 1% THD, 22.5 nA rms of output noise from 10 kHz to the cutoff), and 48.5 dB at ss_hot. The white floor is about 11.5 pA per root hertz at the output, and flicker noise below 100 kHz adds about 14 nA rms. At 0.56 mW there is power for about 2 dB more by impedance scaling, so the 60 dB row needs a lower-noise branch, not only more current. The row dr_wcdma stays on the pending list.

## Operating point in the control-voltage search

At ss_cold, one operating point of the bt search (an intermediate vctrl near 0.19 V) converged only through ngspice's transient fallback, after gmin and source stepping failed, and signoff notes it for the channels bench. An operating-point scan over the control range at ss_cold failed at isolated control voltages (0.11 and 0.36 V) and always landed on the same solution, so no second state was involved. Removing cmfb_in made every point converge directly, removing negres did not.

The cause is the ladder's common-mode null. With a1 held only by its diode device and the input common-mode loop, the common-mode conductance matrix of the five node pairs is close to singular, and Newton's method stalls on it from some starting points. The regulated cascodes lowered every branch's output conductance and made it worse: the ff_cold operating point then converged only through the fallback at 8 of 10 control voltages. A common-mode load on int1 (the diode and cross pair that int5 has) gives a1 its own common-mode conductance, and the same scan then converged directly at all ten control voltages at every corner (opscan, 2026-12-23). A slow start-up state of the bias loop could also be captured by the fallback as an operating point; that is described in the note on loops and start-up.
