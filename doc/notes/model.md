# Verilog-A model

lpf_model (model/lpf_model.va) is the ladder and its test oscillator written as their equations, for the long records and for the counter's testbench. Each node pair a1 to a5 is kept as two single-ended nodes, so the common mode is modelled as well as the differential mode. Every branch of the transistor ladder appears in it with its weight in unit branches (fingers over five: 0.8, 1.2, 1.2, 1.2, 1.2 for int1 to int5, 0.4 for each device of the common-mode loads, 2.4 for the output stage), and sinks from its drain node the current

    i = w g vlim tanh(x / vlim)

where x is its gate's voltage against vref after a first-order lag of time constant tau, so a branch's signal current is limited to w g vlim, its bias current. Each node carries its capacitance across the pair in series with a lead resistor, a drain conductance of loss for each unit branch that drains it, and a small common-mode capacitance. The input common mode is held at vref by a conductance gcm, in place of cmfb_in. The model is compiled by `make model` (OpenVAF) into build/model/lpf_model.osdi, which the [spice] osdi entry of the sign-off configuration loads into every simulation.

In test mode the model does what the transistor circuit does. test_en above vdd/2 adds the test cross device of int1 at 0.85 of its diode, which leaves a loss of 0.15 of int1's g, switches off the int3 to int2 branch, and enables negres, a tail-limited cross-coupled pair on a1 with its linear loss. Each side of a1 then sees minus the tail current over vneg from the pair, about 26 uS at the 0.51 MHz setting at tt. The transistor cell drives its pair and loss from gates held on capacitors after a preset of about 3 us at that setting, which removes the DC differential that mismatch leaves on a1. The model has no mismatch, so its pair and loss act on a1 directly and the preset is left out. Because the model is noiseless, the rising edge of test_en puts a charge step (kick) on a1, which starts the oscillation. With test_en high from the operating point the model stays at rest. osc_out is a smooth square of a2, at vdd while a2p is above a2n and low while test_en is low. The transistor comparator takes a2 through followers and a 0.7 us high-pass, so it decides on a2 about its own mean, which mismatch moves off zero. The model's a2 has no offset, so the model squares it about zero.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | levels of osc_out and of the test_en threshold; the model draws no supply current |
| inp, inn | current in | node a1, common mode held at vref |
| outp, outn | current out | output current of the output stage, 0 dB DC current gain, into a virtual ground |
| test_en | digital in | above vdd/2 selects the test oscillator |
| osc_out | digital out | squared a2 through 100 ohm, low when test_en is low |

The tuning enters as the parameter g, not through vctrl.

## Parameters

| parameter | default | unit | description |
|---|---|---|---|
| g | 45.7e-6 | S | g_eff of one unit branch (five fingers) |
| loss | 23.1e-9 | S | output conductance of one unit branch's drain |
| tau | 0.77e-9 | s | excess phase of a branch, as a first-order lag at its gate |
| vlim | 0.280 | V | range of a branch, the gate swing at which its signal current would reach its bias current |
| vref | 0.56 | V | node voltage at rest |
| c1 to c5 | 2.280, 1.939, 5.334, 1.939, 3.795 pF | F | node capacitance across each pair, parasitics included; c1 without the 0.5 pF per side of the input source |
| lead1 to lead5 | 0.605, 0.603, 1.505, 0.606, 0.602 ns | s | time constant of each capacitor's lead resistor |
| ccm | 50e-15 | F | common-mode capacitance of each pair |
| gcm | 100e-6 | S | input common-mode hold |
| ineg | 1.41e-6 | A | fixed part of the negres tail current |
| track | 0.133 | | part of the negres tail that follows the unit branch's bias current g vlim |
| vneg | 68e-3 | V | input voltage scale of the negres pair, 2 n Vt in weak inversion |
| rneg | 123e3 | ohm | negres linear loss across a1, a degenerated pair in the transistor cell |
| kick | 20e-15 | C | charge put on a1 as test_en rises |
| vsquare | 5e-3 | V | a2 voltage over which osc_out swings |
| rout | 100 | ohm | output resistance of osc_out |

The defaults of the branch and capacitor parameters are the model bench's fit at the 2.5 MHz setting at tt on the ladder of 4, 6, 6, 6, 6 fingers with int3 as a schematic (`signoff sim signoff/lpf.toml model --corner tt --schematic --samples 0`, 2026-12-24). The negres defaults are not fitted by the model bench. vneg and rneg are design values of the test-mode blocks. ineg and track were first set so that the model's net negres conductance at tt matched the transistor cell's, -7.9 uS at the 0.51 MHz setting and -18 uS at 2.5 MHz as the earlier margin probe counted them. When the cell's tail resistor went from 105u to 200u and its loss resistor from 125u to 160u, its net conductance at tt fell to 0.61 of its old value at the 0.51 MHz setting and to 0.875 at 2.5 MHz, and its linear loss to 0.72 (negres probe of the test-mode blocks, 2026-12-25). rneg and ineg were scaled to match, with track kept, since the cell's tracking part did not change.

## Parameters from the int3 block

The model bench (`command = "tclsh benches/model.tcl"`) finds the control voltage of each channel setting with the shared search on the transistor ladder, in the ladder's own fixture (500 kohm and 0.5 pF source, +2 uA of common-mode current, loads at 0.55 V), and takes the ladder's AC response there. At the same control voltages it runs int3 at its ladder sizes with the bias block, its node held at vref by a DC servo and its drains held by sources, as the integ bench does, with the other integrators' capacitors and their lead resistors beside it, and in the same deck drives the drains of int3's second output branch, the unit that int2's and int4's branches into a3 share. From these AC runs it takes, at each setting:

| parameter | taken from |
|---|---|
| g | the transconductance of int3's output branch at the ladder's cutoff, over its weight |
| tau | the phase of that transconductance at the cutoff, as a first-order lag |
| loss | the node conductance at 1 kHz, over the two branch weights of the diode and cross stack |
| vlim | int3's supply current over its eight branches of weight 1.2 and over g; the booster loads are counted in it |
| c3 | the node capacitance of int3 at the cutoff, with the drains of int2's and int4's output branches (from the drain admittance of int3's second output branch at the cutoff) and the wire load that circuits/lpf.spice puts on a3 |
| c1, c2, c4, c5 | c3 in the ratios of the ladder's element values times the node weights; c1 less the source's 0.5 pF per side, which the fixture adds |
| lead3 | the real part of int3's node admittance at the cutoff, less its conductance |
| lead1, lead2, lead4, lead5 | each capacitor and its lead resistor alone, at the sizes in circuits/lpf.spice |

Only c3 is measured on its node. The other capacitors follow the ladder's design ratios, so the model stands for the ladder as designed, and a capacitor that departs from its ratio in the transistor ladder moves the model's error. The bench prints every parameter with the two cutoffs and writes the model card of each setting (model_SETTING.inc) into its run folder. It fails when any simulation fails, when a table is missing or garbled, or when a parameter comes out with the wrong sign (a leading branch, a node with gain, a drain that is not capacitive).

## Agreement with the transistor ladder

Error of the model's cutoff against the transistor ladder's at the control voltages found, int3 extracted and the other blocks as schematics (`signoff sim signoff/lpf.toml model --corner CORNER --samples 0`, 2026-12-24). The limit of the specification is 3%.

| corner | err_bt | err_dect | err_wcdma | run time |
|---|---|---|---|---|
| tt | +0.73% | +0.69% | +1.12% | 90 s |
| ss_cold | +0.18% | +0.26% | +0.86% | 99 s |
| ss_hot | +0.63% | +0.70% | +1.68% | 84 s |
| ff_cold | +1.38% | +1.18% | +1.37% | 109 s |

The run times are wall times of `signoff sim` with one other simulation beside it. The ff_cold row comes from the run with the block's operating points walked down from the top of the range (note on the operating point), with three other simulations beside it; before that change the block deck took its operating point at ff_cold from the transient fallback with the servo open and gave +0.85, +0.88 and +1.19% in 187 s. An earlier version of the bench, with int2 in the int3 deck, gave +0.72, +0.68 and +1.11% at tt, +0.84, +0.87 and +1.17% at ff_cold and +0.18, +0.26 and +0.85% at ss_cold, and failed at ss_hot (below).

| parameter, tt | 0.51 MHz | 0.87 MHz | 2.5 MHz |
|---|---|---|---|
| vctrl | 0.657 V | 0.378 V | 0.141 V |
| g | 9.51 uS | 16.18 uS | 46.45 uS |
| loss | 16.9 nS | 21.8 nS | 35.9 nS |
| tau | 3.58 ns | 2.73 ns | 1.68 ns |
| vlim | 0.517 V | 0.427 V | 0.278 V |
| c1 to c5 | 1.710, 1.669, 3.673, 1.335, 2.613 pF | 1.709, 1.669, 3.672, 1.335, 2.613 pF | 1.706, 1.666, 3.666, 1.333, 2.608 pF |
| lead1 to lead5 | 0.605, 0.603, 1.487, 0.606, 0.604 ns | 0.604, 0.603, 1.485, 0.606, 0.604 ns | 0.604, 0.603, 1.480, 0.606, 0.604 ns |
| unit drain | 12.6 fF | 12.7 fF | 12.9 fF |

| parameter, 2.5 MHz setting | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| g | 46.45 uS | 50.98 uS | 50.98 uS | 42.12 uS |
| loss | 35.9 nS | 49.3 nS | 185 nS | 24.7 nS |
| tau | 1.68 ns | 1.50 ns | 1.85 ns | 1.52 ns |
| vlim | 0.278 V | 0.210 V | 0.282 V | 0.263 V |
| c3 | 3.666 pF | 4.007 pF | 4.018 pF | 3.328 pF |
| lead3 | 1.48 ns | 1.78 ns | 1.77 ns | 1.21 ns |

The loss at ss_hot on the 2.5 MHz setting is five times that at tt. That corner and setting leave the branches the least headroom (1.08 V and the highest VDS), but the cause was not traced further. The model runs 0.2 to 1.7% fast at every setting and corner, most at the 2.5 MHz setting. Without the excess phase and the leads it ran 2.3 to 2.5% slow at tt, and with int3's own extracted output drain (90 fF for a unit branch, its wiring to the pins included) in place of int2's it ran 0.8 to 1.3% slow (scratch runs on the tables of the first tt run).

## Design failures

### Operating point of two blocks in one deck

With int2 in the same deck as int3, each with its own DC servo, the operating point at ss_hot failed at the 0.87 MHz setting after gmin and source stepping and the transient fallback ("timestep too small"). Each block alone converged at all three settings. int2 now runs in a deck of its own.

## Planted fault

tests/faults/int2_capacitor.patch swaps two digits of int2's capacitor in circuits/lpf.spice (35.1 um square for 31.5 um on the ladder of 3, 5, 4, 4, 4 fingers, 43.4 um for 34.4 um on that of 4, 6, 6, 6, 6). The search then finds control voltages where g_eff is higher, while the model's capacitors keep the ladder's ratios, and at tt the model bench gave +5.76, +5.76 and +6.33% at the three settings (`signoff sim signoff/lpf.toml model --corner tt --samples 0` on a patched copy, 2026-12-24). In `signoff run signoff/lpf.toml --only faults -j 1` (2026-12-24) the patched copy missed model_wcdma at all four corners, by 6.12 to 7.12% (ss_hot the largest), in 508 s. In the clean-clone sign-off run of b5c9272 the faults check caught it on model_wcdma in 366 s, the longest part of that check. The fault entry now holds it to model_wcdma_tt, a row of the project's own with the same limit at tt alone, so that its run is one model bench. The clean model rows pass at the four corners in the single runs above. On the ladder of 4, 6, 6, 6, 6 fingers with int3 as a schematic, the model bench at tt gives +1.04, +0.88 and +0.78% at the three settings, and +12.9, +12.9 and +13.1% on the patched copy (`signoff sim signoff/lpf.toml model --corner tt --schematic --samples 0`, 2026-12-24).

## Long records

These come from the model alone, with the parameters that the model bench fitted at the 2.5 MHz setting at tt, in the ladder's fixture at 1.2 V. `make model-thd`, `make model-two-tone` and `make model-oscillation` run the model bench at tt first (build/model_records/fit) and then the record in build/model_records/. The figures below come from `make model-thd model-two-tone model-oscillation` on 2026-12-24, which took 139 s with the fit.

THD of the differential output current over 200 periods of 500 kHz, after 20 us. The amplitude is that of each side's input current.

| input amplitude | output, peak | THD |
|---|---|---|
| 2 uA | 3.56 uA | 0.17% |
| 4 uA | 7.11 uA | 0.68% |
| 6 uA | 10.65 uA | 1.57% |
| 8 uA | 14.18 uA | 2.89% |
| 10 uA | 17.69 uA | 4.70% |
| 12 uA | 21.16 uA | 7.09% |
| 14 uA | 24.59 uA | 10.3% |
| 16 uA | 27.92 uA | 15.3% |
| 20 uA | 33.62 uA | 28.3% |

THD reaches 1% at 4.8 uA of input amplitude. It grows as the square of the amplitude, as the third-order term of the tanh does. The model's tanh is a range limit, not a fit of the triode transconductor's own third-order term, so its THD is not the transistor ladder's. Its full scale at 1% THD is about 6.0 uA rms of output current, against 9.67 uA rms from the dr bench at tt (note on the dynamic range).

Two tones of equal amplitude at 1.0 and 1.1 MHz, with third-order products at 0.9 and 1.2 MHz, over 200 us after 20 us. The products are the larger of the two, and the intercept is the input amplitude at which they would equal the tones.

| input amplitude, each tone | tones at the output | products | IM3 | input intercept |
|---|---|---|---|---|
| 1 uA | 1.80, 1.85 uA | 1.8, 2.9 nA | -55.9 dBc | 25.0 uA |
| 2 uA | 3.61, 3.71 uA | 14.7, 24.4 nA | -43.4 dBc | 24.3 uA |
| 4 uA | 7.29, 7.47 uA | 133, 221 nA | -30.4 dBc | 23.0 uA |
| 6 uA | 11.1, 11.3 uA | 580, 940 nA | -21.5 dBc | 20.7 uA |
| 8 uA | 15.1, 14.7 uA | 2019, 2895 nA | -14.1 dBc | 18.0 uA |

In test mode, with test_en rising at 2 us, the model oscillates at 1.5658 MHz over the last 12 periods of 40 us, against 0.634 times its own cutoff of 2.532 MHz, so it runs 2.46% slow. The osc bench puts the transistor oscillation at -0.52% at tt, so the model's test loop is a little slower. Its negres parameters are design values and were not fitted.

## Drain deck from a dead circuit

In the sign-off run of f4286b0 the model bench stopped at every corner: its deck for int2's drains took each operating point from a dead circuit at the control voltage of a setting, and on the ladder of 4, 6, 6, 6, 6 fingers with the 6.4u/2u cascodes Newton, gmin and source stepping and the transient fallback all failed there at tt. The drains are now taken in the block deck, whose operating points walk from the top of the range with kept nodesets, from int3's second output branch, which has the same unit and fingers as int2's. That branch is int3's extracted one with its wiring to the pins, which the earlier bench had avoided (section above). `signoff sim signoff/lpf.toml model --samples 0` on 2a21e61 (2026-12-24) gives -0.91, -0.92 and -0.17% at tt, -0.54, -0.63 and -0.17% at ff_cold, -0.85, -0.68 and +1.56% at ss_hot and -1.29, -1.18 and -0.23% at ss_cold at the three settings.

## Decaying test oscillation at the 0.51 MHz setting

With ineg at the design value of 1.47 uA and rneg at 88.5 kohm, the model's net negres conductance at the 0.51 MHz setting was about -1.3 uS against some 1.2 uS of other loss on a1, so its test oscillation decayed after the kick: in the counter bench's search at that setting osc_out's swing fell from 0.6 V to under 1 mV over 75 us. The counter bench still read its codes from the ringing and passed. The oscillation measure now fails a record whose swing over the counted periods falls below 0.9 of that over the periods before them, and the counter bench then stopped at the search. With the present ineg and rneg the bench gives codes 253, 722, 1241 and 1802 within one count of the expected ones with 0 failures (`signoff sim signoff/lpf.toml counter --corner tt --samples 0`, work tree, 2026-12-25).
