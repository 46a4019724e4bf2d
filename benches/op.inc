* operating point: where Newton, gmin and source stepping all fail, ngspice falls back to a transient
* from a dead circuit. Its default first step of 100 ns ends in "timestep too small" at tt and ff_cold,
* and its default 10 us leaves vcas up to 68 mV short at the top of the control range at ss_hot.
* A 20 ns first step and 60 us reach the Newton solution within 0.24 mV at all four corners;
* 50 ns fails again at tt and ff_cold
* (design notes, "Operating point").

* nodesets from a kept operating point (op_keep.inc, op_move.inc), off until one is kept;
* build/nodesets/ is written by make from the schematic netlists (benches/nodesets.tcl)
.include build/nodesets/nodesets.inc

.control
setplot const
let ns_vctrl = -1
let ns_goal = -1
let ns_steps = 0
let ns_from = 0
let ns_i = 0
optran 1 1 1 20n 60u 0
.endc
