# Verilog-A model

lpf_model (model/lpf_model.va) is the ladder and its test oscillator written as their equations, for the long records and for the counter's testbench. Each node pair a1 to a5 is kept as two single-ended nodes, so the common mode is modelled as well as the differential mode. Every branch of the transistor ladder appears in it with its weight in unit branches (fingers over five: 0.6, 1.0, 0.8, 0.8, 0.8 for int1 to int5, 0.4 for each device of the common-mode loads, 1.6 for the output stage), and sinks from its drain node the current

    i = w g vlim tanh(x / vlim)

where x is its gate's voltage against vref after a first-order lag of time constant tau, so a branch's signal current is limited to w g vlim, its bias current. Each node carries its capacitance across the pair in series with a lead resistor, a drain conductance of loss for each unit branch that drains it, and a small common-mode capacitance. The input common mode is held at vref by a conductance gcm, in place of cmfb_in. The model is compiled by `make model` (OpenVAF) into build/model/lpf_model.osdi, which the [spice] osdi entry of the sign-off configuration loads into every simulation.

In test mode the model does what the transistor circuit does. test_en above vdd/2 adds the test cross device of int1 at 0.85 of its diode, which leaves a loss of 0.15 of int1's g, switches off the int3 to int2 branch, and enables negres, a tail-limited cross-coupled pair on a1 with its linear loss. Each side of a1 then sees minus the tail current over vneg from the pair, about 21 uS at the 0.51 MHz setting at tt, as in the start-up margin of the test-mode blocks. Because the model is noiseless, the rising edge of test_en puts a charge step (kick) on a1, which starts the oscillation. With test_en high from the operating point the model stays at rest. osc_out is a smooth square of a2, at vdd while a2p is above a2n and low while test_en is low.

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
| g | 45e-6 | S | g_eff of one unit branch (five fingers) |
| loss | 20e-9 | S | output conductance of one unit branch's drain |
| tau | 0.75e-9 | s | excess phase of a branch, as a first-order lag at its gate |
| vlim | 0.3 | V | range of a branch, the gate swing at which its signal current would reach its bias current |
| vref | 0.56 | V | node voltage at rest |
| c1 to c5 | 1.647, 1.616, 3.555, 1.293, 2.529 pF | F | node capacitance across each pair, parasitics included; c1 without the 0.5 pF per side of the input source |
| lead1 to lead5 | 0.6, 0.6, 1.76, 0.6, 0.6 ns | s | time constant of each capacitor's lead resistor |
| ccm | 50e-15 | F | common-mode capacitance of each pair |
| gcm | 100e-6 | S | input common-mode hold |
| ineg | 1.1e-6 | A | fixed part of the negres tail current |
| track | 0.1 | | part of the negres tail that follows the unit branch's bias current g vlim |
| vneg | 68e-3 | V | input voltage scale of the negres pair, 2 n Vt in weak inversion |
| rneg | 118e3 | ohm | negres linear loss across a1 |
| kick | 20e-15 | C | charge put on a1 as test_en rises |
| vsquare | 5e-3 | V | a2 voltage over which osc_out swings |
| rout | 100 | ohm | output resistance of osc_out |

The defaults of g and of the capacitors are the design values at the 2.5 MHz setting at tt (g_eff of 45 uS, the ladder's element values and weights). The negres defaults are the design values of the test-mode blocks, not fitted.
