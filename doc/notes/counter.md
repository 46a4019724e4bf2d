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

## Problems met

**One Icarus run per ngspice process.** A second analysis with the d_cosim instance fails with "This VVP simulation has already run and can not be reused". An AC analysis counts, because its operating point starts the co-simulation. The testcode bench therefore keeps the counter out of the circuit (.if on the parameter cosim) during the AC searches, switches it in with alterparam and reset, and measures the three channels in one transient with a reset, test_en and start for each.

**Clock cost in the transient.** The first bench had a 20 fF capacitor behind the clock's source resistance and a 1 ns maximum step, and took about 60 timepoints per clock period, because every pulse corner started a fast RC transient. With the source resistance alone and a 5 ns maximum step it takes about 23. The 280 us transient of the whole filter took about 21 minutes at tt (reltol 1e-4, nothing else running), and about 29 minutes in a whole sign-off run with reltol 1e-3, where it was the longest bench. With two ignored edges the transient is 84 us long, and the bench took 502 to 585 s a corner with two other simulations running, and 544 s at tt with none. On the later ladder the same transient took about 18 minutes of a 21 to 24 minute bench. The pulse's four corners a period are breakpoints, and ngspice cuts its step after each one. The clock is now a 50 MHz sine of full swing behind the same 100 ohm, which the input bridge squares at vdd/2. At tt the bench then took 704 s against 1295 s with the pulse, with the same three codes (1266, 737 and 270; `signoff sim` of a copy of the testcode deck with either clock, both runs side by side, 2026-12-23).

**Operating point of a PWL source with a DC value.** ngspice takes the DC value for the transient operating point too, so vctrl started at the AC value. vctl has no DC value in the netlist, and the AC searches set it with alter, which reset clears.

**Control language.** Inside let, `>` is an output redirect, so comparisons use gt and le. Names such as const.vctrl_{$name} are not expanded, so the results for each channel are kept in indexed vectors.

**Testbench oscillator.** The first oscillator model did not stop when disabled, because it only looked at the enable between periods. It now runs in a forked process that is disabled with the enable.
