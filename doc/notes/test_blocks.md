# Test-mode blocks: design failures

The input common-mode loop (cmfb_in), the negative conductance (negres) and the oscillation comparator (osc_comp) were checked on a stand-in of the test oscillator. The stand-in has int1 and int2 built from unit branches, the source impedance on a1 and bias nets taken from an operating point at each corner. The failures below were met on the way to the first cut, and their figures come from those stand-in runs, which are not kept as benches in the repository.

## Wide devices against unit devices

A device drawn as one wide finger carries a few percent less current per width than the unit device it is meant to copy. A PMOS of W=16u L=2u carried 3.5 % less than two W=8u L=2u devices at the same bias. In the stand-in this moved the int2 common mode 94 mV below vref, because the a2 common-mode conductance is only a few uS. In cmfb_in a single W=16u trim against a W=8u mirror diode gave a common-mode offset of up to 37 mV at ss_hot. Every weighted device is now built from parallel copies of the unit device, which brought the offset below 2 mV.

## Output conductance of iref copies on a1

An iref copy (NMOS W=1u L=4u, gate on vref) draining into a1 has an output conductance of about 0.7 uS. The two copies that balance the trim on each a1 node added 1.35 uS per side, which is comparable with the defined loss of 0.15 g at the 0.51 MHz setting. The sinks are now cascoded by an NMOS of W=32u L=2u with its gate on vref, and the trims by PMOS cascodes on vbpc. The differential conductance that cmfb_in adds to a1 fell to 0.10 to 0.13 uS per side over the four corners.

## Amplitude of a tail-limited pair

The large-signal conductance of a cross-coupled pair falls with amplitude only as its tanh characteristic allows. With the loss on a1 set by the ladder and the source alone, the amplitude is inversely proportional to that loss, so opening the source raised a2 to 0.15 V peak at tt. A linear loss (two rppd resistors across a1, switched at their midpoint) was added, and the pair transconductance was raised by the same amount. The amplitude is then set mainly by the ratio of the two, and the source contributes a smaller share.

## Size of the start-up kick

When the whole a1n feed was enabled 1 us after the tail, the unbalanced tail current (about 1 uA for 1 us) drove a2 to 0.17 V differential in the first cycles. Only the small tracking part of the a1n feed is now delayed. The first excursion on a1 is then about 40 mV differential at tt, below the final amplitude.

## Floating mirror gates when disabled

With negres disabled, the gates of the fixed-feed mirror and of the tracking tail were left floating between switched-off devices. At ss_cold with reltol=1e-4 the operating point then failed and ngspice fell back to a transient operating point. Both gates are now parked (the PMOS mirror gate to vdd, the NMOS mirror gate to vss) while test_en is low, and the operating point converges at every corner.

## Bias loops in the testbench

Bias nets driven by behavioural loops in the transient stopped the run with "timestep too small" at vref as soon as test_en rose. The testbench now solves the loops in a separate operating point and applies the results as fixed sources.

## Node capacitance of the ladder

The ladder has about 0.17 pF per side on a1 and on a2 from its own devices. At the 0.51 MHz setting this lowered the test frequency by 6 %, because C1 and C2 are only a few pF there. The stand-in subtracts the measured node capacitance from C1 and C2, so the remaining error belongs to the test blocks.

## Open issue

The pair transconductance is that of weak inversion and falls as the temperature rises, while the linear loss does not. The amplitude is therefore highest at ss_cold (0.10 V peak on a2 with the source open) and the start-up margin is smallest at ss_hot, where the small-signal conductance at the 0.51 MHz setting is only 1.5 times the loss. A tail current that tracks the thermal voltage over a resistor would remove most of this spread.
