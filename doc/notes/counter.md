# Cutoff counter

fc_counter measures the test oscillation of the filter against the 50 MHz clock. osc_in passes a two-flop synchroniser and a rising-edge detector. A rising edge of start begins a run, which ignores the first 32 rising edges while the oscillation settles. The 33rd edge opens the count and the 41st edge closes it, so the code is the number of clock cycles in eight periods, and the cutoff is predicted as 630.9 MHz / code.

| event | result |
|---|---|
| rising edge of start while idle | done is cleared on the next clock and a run begins |
| start during a run | ignored |
| start held high | one run only |
| start already high when reset ends | not taken as a request |
| 41st rising edge | code is loaded and done is asserted |
| more than 2047 cycles | code saturates at 2047 |
| no result 16384 cycles (327.68 us) after start | done is asserted with code 2047 |
| rst_n low | code and done are cleared at once and the run is abandoned |

The timeout is 62 periods of the slowest oscillation (0.634 x 0.3 MHz), so every run that can end below saturation ends before it. code keeps its old value during a run.

## Problems met

**One Icarus run per ngspice process.** A second analysis with the d_cosim instance fails with "This VVP simulation has already run and can not be reused". An AC analysis counts, because its operating point starts the co-simulation. The testcode bench therefore keeps the counter out of the circuit (.if on the parameter cosim) during the AC searches, switches it in with alterparam and reset, and measures the three channels in one transient with a reset, test_en and start for each.

**Clock cost in the transient.** The first bench had a 20 fF capacitor behind the clock's source resistance and a 1 ns maximum step, and took about 60 timepoints per clock period, because every pulse corner started a fast RC transient. With the source resistance alone and a 5 ns maximum step it takes about 23. The 280 us transient of the whole filter still takes about 21 minutes at tt (reltol 1e-4, nothing else running), and about 29 minutes in a whole sign-off run with reltol 1e-3, where it is the longest bench.

**Operating point of a PWL source with a DC value.** ngspice takes the DC value for the transient operating point too, so vctrl started at the AC value. vctl has no DC value in the netlist, and the AC searches set it with alter, which reset clears.

**Control language.** Inside let, `>` is an output redirect, so comparisons use gt and le. Names such as const.vctrl_{$name} are not expanded, so the results for each channel are kept in indexed vectors.

**Testbench oscillator.** The first oscillator model did not stop when disabled, because it only looked at the enable between periods. It now runs in a forked process that is disabled with the enable.
