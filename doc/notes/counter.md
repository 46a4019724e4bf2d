# Cutoff counter

fc_counter measures the test oscillation of the filter against the 50 MHz clock. osc_in passes a two-flop synchroniser and a rising-edge detector. A rising edge of start begins a run, which ignores the first five rising edges while the oscillation settles. The sixth edge opens the count and the fourteenth edge closes it, so the code is the number of clock cycles in eight periods, and the cutoff is predicted as 630.9 MHz / code.

| event | result |
|---|---|
| rising edge of start while idle | done is cleared on the next clock and a run begins |
| start during a run | ignored |
| start held high | one run only |
| start already high when reset ends | not taken as a request |
| fourteenth rising edge | code is loaded and done is asserted |
| more than 2047 cycles | code saturates at 2047 |
| no result 4096 cycles (81.92 us) after start | done is asserted with code 2047 |
| rst_n low | code and done are cleared at once and the run is abandoned |

The timeout is 16 periods of the oscillation that reads 2047 (5.12 us), while a run that ends below saturation lasts at most 14 such periods after start (the opening edge can come up to one period late), so every such run ends before it. code keeps its old value during a run.

## Settling

The number of ignored edges comes from the settle bench (`make settle`), which records the period of every rising edge of osc_out after test_en rises at each setting. At the 0.51 MHz setting the first edge is followed within about 55 ns by a second one, and the first whole period is 14 to 22% long. From the fourth edge on, every period lies within 0.06% of the settled one.

Period of each edge against the settled period, settle bench (2026-12-23), 500 kohm source:

| corner | edge 2 | edge 3 | edge 4 | later edges | settled period | ignored edges needed |
|---|---|---|---|---|---|---|
| tt | -98.3% | +16.4% | +0.04% | within 0.003% | 3.165 us | 2 |
| ss_cold | -98.6% | +21.7% | +0.03% | within 0.003% | 3.181 us | 2 |
| ss_hot | -98.5% | +20.1% | +0.05% | within 0.007% | 3.093 us | 2 |
| ff_cold | -98.3% | +13.8% | +0.02% | within 0.003% | 3.243 us | 2 |

Two ignored edges would be enough at this setting.

At the 2.5 MHz setting the oscillation takes more periods to settle (settle bench, `--at setting=2`, on the stacked replica triode, 2026-12-23).

| corner | edge 3 | edge 4 | edge 5 | edge 6 | ignored edges needed | within 0.5% after |
|---|---|---|---|---|---|---|
| tt | +12.0% | +9.0% | +0.64% | +0.44% | 4 | 3.11 us |
| ss_cold | +12.9% | +17.8% | +0.96% | +0.54% | 5 | 3.77 us |
| ss_hot | +8.0% | +23.9% | +0.66% | +0.53% | 5 | 3.83 us |
| ff_cold | +16.6% | +1.79% | +0.91% | +0.43% | 4 | 3.12 us |

The times count from the start of the record, and test_en rises at 1 us. The counter ignores five edges, the most that any corner needs, so start may come together with test_en. With two ignored edges, as in the first counter, start had to come at least 2 us after test_en. The five edges add 18.8 us to the testcode transient over the three settings (116.8 us in all).

On the circuit of 0855baf, which adds a 1.4 pF capacitor on iref in the bias block, the 2.5 MHz cases at tt, ss_cold and ss_hot were run again at revision 5421bc3 (`signoff sim benches/outside.toml settle --corner tt,ss_cold,ss_hot --samples 0 --at setting=2 -j 3`, 2026-12-24, 14 minutes). Every figure of the table above came out within 0.02% and 0.01 us of the earlier one, with 4, 5 and 5 ignored edges needed. The 0.51 MHz table, the 2.5 MHz case at ff_cold and the rest of `make settle` were not run on that circuit.

## Reset test

The reset bench (`reset` in the sign-off configuration) runs twelve copies of the counter side by side in Icarus. Eight hold clk, start and osc_in at every combination of 0 and 1, and four hold start and osc_in at each combination while the clock runs. rst_n starts unknown, as at power-up, is asserted at 3.3 ns and released at 62.5 ns, between clock edges. code and done of every copy are sampled right after reset is asserted, four times while it is held, right after its release and then after each of 200 rising clock edges. A sample with any unknown (x or z) bit counts once, and the bench prints the count as unknowns (row counter_reset, at most 0). It exits non-zero when Icarus fails to compile or run the testbench, or prints a line that the script does not expect.

| run (2026-12-24) | samples | unknowns | run time |
|---|---|---|---|
| `signoff sim signoff/lpf.toml reset --corner tt --samples 0` | 2472 | 0 | 1 s |
| the same bench on a scratch copy of the counter whose reset leaves done alone | 2472 | 2472 | 1 s |

## Bench around the filter model

The counter bench (`counter`, a command bench) co-simulates the counter with the filter's Verilog-A model (lpf_model, compiled into build/model by `make model`) in ngspice through d_cosim. The Icarus side is the check module rtl/fc_counter_check.sv, which contains the counter, drives reset, start and test_en, and judges the result itself. The bench runs four settings: the three channel cutoffs and 0.35 MHz near the bottom of the control range, whose code of about 1800 sets bit 10.

Each setting is found on the model's own test oscillation, as 0.634 times the cutoff. A transient of 1 us and 24 target periods, with test_en rising at 1 us, gives the frequency over the last four of at least eight periods, and the model's g is scaled by the ratio of the target to that frequency until they agree within 0.5%, in at most five tries. The first try at the 2.5 MHz setting starts from g = 45 uS, the unit branch's g_eff there on transistors at tt, and each later setting starts from the g before it, scaled to its own target.

Every deck runs with method=gear. In the co-simulation the model sees the mixer-output source (500 kohm and 0.5 pF a side, to 0.6 V) and the 0.55 V virtual grounds of the test benches. The clock is a 50 MHz sine of full swing behind 100 ohm and 20 fF, which an input bridge squares at vdd/2, as in the testcode bench. osc_out is loaded with 10 fF and squared by a bridge at vdd/2, and test_en is driven from the check module through an output bridge (200 ps edges) and 1 kohm.

The check module holds reset for ten clock cycles and releases it between edges. Ten cycles later, once osc_in has had no rising edge for four cycles, it raises test_en and start together. Because the counter acts on an edge two to three clock cycles after it arrives, the quiet cycles ensure that the module and the counter take the same edges from the start on. The module records the time of every rising edge of osc_in with $realtime. The expected code is the time from the sixth to the fourteenth edge over 20 ns, eight periods of the model's oscillation in the same run. The module counts a failure for each of the following:

- done is not asserted by the sixteenth edge or within 4160 cycles,
- done is asserted before the fourteenth edge or after it,
- the code differs from the expected code by more than one,
- the clock period, averaged over the run, is more than 0.1% away from 20 ns,
- code or done has an unknown bit at any clock edge after reset is asserted.

The module prints one result line. The script adds up the failures of the four settings and prints them as failures (row counter_bench, at most 0), with the code, the expected code, the oscillation frequency and g of each setting. It exits non-zero when iverilog or ngspice fails, a transient stops short of its end, a setting is not found, or a result line is missing or can't be read.

The co-simulation runs with a maximum step of 0.25 ns. The input bridge switches at the first time point past its threshold, so a clock edge can arrive up to one step late, and a late edge at either end of the window can move the count by one against the time-based expectation. The short step keeps that shift within 1.25% of a clock period. A scratch run of the same bench with a 5 ns step gave the same four codes in 9 s against 26 s (model at 6e4edc1, 2026-12-24), so the margin costs little.

| setting | g | oscillation | code | expected |
|---|---|---|---|---|
| 2.5 MHz | 45.53 uS | 1.5853 MHz | 252 | 252.32 |
| 0.87 MHz | 15.73 uS | 0.55177 MHz | 725 | 724.94 |
| 0.51 MHz | 9.219 uS | 0.32447 MHz | 1233 | 1232.78 |
| 0.35 MHz | 6.307 uS | 0.22173 MHz | 1804 | 1803.99 |

These come from `signoff sim signoff/lpf.toml counter --corner tt --samples 0` (2026-12-24) with the model as committed at 6e4edc1, with 0 failures, in 26 s on one core. The searches took one or two tries a setting. The model's first version (0f409ca) gave codes of 253, 725, 1239 and 1807 against 252.50, 724.98, 1238.2 and 1806.8 in the same bench, also with 0 failures. The bench has no corner, because the counter is logic and the model's settings are found on its oscillation.

The check module has its own tests (tests/check.test), which run it in Icarus around an ideal clock and oscillator. They cover a known answer at the 0.51 and 2.5 MHz settings, a window test in which the settling, counted and later periods differ so that any other pair of edges gives a different expected code, an oscillator that never starts, and a 21 ns clock.

## Planted fault

tests/faults/count_window_short.patch closes the count window on the thirteenth rising edge instead of the fourteenth, so the code spans seven periods. The [[fault]] entry holds it against the row counter_bench. `signoff run --only faults` on a scratch configuration in build/ (not kept) that holds only the counter bench and this fault reported it caught (2026-12-24, 51 s, model at 6e4edc1). The patched counter raised done on the thirteenth edge at every setting, with codes of 220, 635, 1079 and 1579 against 252.32, 724.94, 1232.78 and 1803.99, and 8 failures. The same command on the sign-off configuration also plants the other fault and reruns every row without faults on one core, and it was stopped after four minutes. Its patched copy had already given the same 8 failures on the first version of the model.

## Problems met

**One Icarus run per ngspice process.** A second analysis with the d_cosim instance fails with "This VVP simulation has already run and can not be reused". An AC analysis counts, because its operating point starts the co-simulation. The testcode bench therefore keeps the counter out of the circuit (.if on the parameter cosim) during the AC searches, switches it in with alterparam and reset, and measures the three channels in one transient with a reset, test_en and start for each.

**Clock cost in the transient.** The first bench had a 20 fF capacitor behind the clock's source resistance and a 1 ns maximum step, and took about 60 timepoints per clock period, because every pulse corner started a fast RC transient. With the source resistance alone and a 5 ns maximum step it takes about 23. The 280 us transient of the whole filter took about 21 minutes at tt (reltol 1e-4, nothing else running), and about 29 minutes in a whole sign-off run with reltol 1e-3, where it was the longest bench. With two ignored edges the transient is 84 us long, and the bench took 502 to 585 s a corner with two other simulations running, and 544 s at tt with none. On the later ladder the same transient took about 18 minutes of a 21 to 24 minute bench. The pulse's four corners a period are breakpoints, and ngspice cuts its step after each one. The clock is now a 50 MHz sine of full swing behind the same 100 ohm, which the input bridge squares at vdd/2. At tt the bench then took 704 s against 1295 s with the pulse, with the same three codes (1266, 737 and 270; `signoff sim` of a copy of the testcode deck with either clock, both runs side by side, 2026-12-23).

**Operating point of a PWL source with a DC value.** ngspice takes the DC value for the transient operating point too, so vctrl started at the AC value. vctl has no DC value in the netlist, and the AC searches set it with alter, which reset clears.

**Control language.** Inside let, `>` is an output redirect, so comparisons use gt and le. Names such as const.vctrl_{$name} are not expanded, so the results for each channel are kept in indexed vectors.

**Testbench oscillator.** The first oscillator model did not stop when disabled, because it only looked at the enable between periods. It now runs in a forked process that is disabled with the enable.

**Progress output of ngspice.** ngspice ends its progress lines in batch mode with a carriage return alone, so the check module's result line can share a line of the log with them. The counter bench splits its log at either character.

**Trapezoidal ringing in the model decks.** At the 0.35 MHz setting the setting search ran with a maximum step of 22.5 ns, far longer than the model's excess-phase lag (0.75 ns) and its output time constant, and with the trapezoidal method osc_out rang at half the step rate. The search took this for a 22 MHz oscillation and drove g down by five decades. The counter bench's decks use method=gear, which damps it.
