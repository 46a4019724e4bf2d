* operating point at the present sources, kept as the nodesets of every later one.
* From a dead circuit Newton fails on the whole filter and gmin stepping or the transient
* fallback take 5 to 80 s; from the nodes of a solution at up to 1.6 times the control
* voltage it converges in under a second (design notes, "Operating point").
* A reset applies the nodesets and undoes every alter, so the including deck alters its
* sources again after this. Needs benches/op.inc and the vectors in plot const that it makes.
op
let const.ns_vctrl = @vctl[dc]
.include build/nodesets/keep.inc
reset
* every analysis leaves a plot behind, and with dozens of them each later keep and operating
* point slowed by up to ten times, so the plots are dropped once the nodes are kept
destroy all
