# Operating point: design failures

## Transient fallback that failed at ff_cold

After the replica pair became four units a side, the clean-clone sign-off run gave no ripple or attenuation figures at ff_cold: at vctrl = 0.264 V in the channels bench's search, Newton, gmin stepping and source stepping all failed, and ngspice's fallback, a transient from a dead circuit, stopped with "Transient op failed, timestep too small" and a NaN on every node.

Cause, from scratch runs of `op` from a dead circuit (a throw-away script, not kept in the project) over vctrl = 0.1 to 1.0 V in 0.05 V steps at tt, ss_cold, ss_hot and ff_cold, with the whole filter:

- The DC solution itself is unique: the transient, where it finishes, lands on the Newton solution.
- Newton with gmin and source stepping fails at 1 of 19 points at tt, 2 at ss_cold, none at ss_hot and 5 at ff_cold. The failures move from point to point with any small change (a shorter node_b resistor, one long gate-step resistor instead of five units, a weaker start-up pull-up), so no circuit change removed them all; the bias block alone converged at all 76 points with its five gate-step rhigh units replaced by one or two longer ones, but the whole filter then still fell back at 7 of 76 points (8 without the change).
- The fallback with its default first step of 100 ns failed at every point at tt and ff_cold when it was forced (`optran 0 0 0 100n 10u 0`), with the trouble on node iref at the first step. At ss_cold and ss_hot it finished, which is why the earlier revisions, whose failing points fell only at the slow corners, never showed it.
- The fallback's default 10 us is also too short: forced with a 10 ns first step and 10 us, it finished everywhere but left vcas up to 68 mV (ss_hot) and 23 mV (tt) short of the Newton solution at vctrl = 0.1 V, where the bias loop still slews. A bench that fell back there read a wrong cutoff without any warning beyond sign-off's note.

Fix: every bench includes benches/op.inc, which sets the fallback to a 20 ns first step and 60 us (`optran 1 1 1 20n 60u 0`). Forced at all 76 points with first steps of 10, 20 and 30 ns and 60 us, the transient finished everywhere and matched Newton's vcas within 0.24 mV each time, the largest at ff_cold, vctrl = 0.15 V, where Newton had itself fallen back; with 50 ns it failed again at 10 of 19 points at tt and at all 19 at ff_cold. 20 ns keeps a factor of 2.5 from that edge. Newton still runs first; a fallback costs 45 s of a bench's time with 10 ns and 21 to 23 s with 30 ns (one point, vctrl = 0.1 V, at tt and ff_cold); 20 ns was not timed alone.

With the 10 ns fallback, `signoff sim signoff/lpf.toml channels --corner ff_cold --samples 0` fell back 11 times in its search and gave 0.71, 0.82 and 1.08 dB of ripple and 44.3, 45.2 and 46.2 dB of attenuation at the three settings, in 14.7 minutes.

## Test code without a figure

The same failure left the testcode bench without a code at tt, ss_cold and ff_cold in that clean-clone run. Its logs show the 10 us fallback at work: at ff_cold the cutoff at vctrl = 0.1 V read 1.15 MHz instead of 3.81 MHz, so the search found the 2.5 MHz setting outside the control range; at tt and ss_cold three runs at nearly the same control voltage returned different cutoffs and the search for 0.87 MHz gave up after twelve steps.
