tune: cutoff at both ends of the control range
.include circuits/lpf.spice
.include benches/fixture.inc
.options method=gear reltol=1e-4
.include benches/op.inc

.control
set num_threads=1
alter vctl dc=0.1
ac dec 50 1k 50meg
let gain=db(v(senp)-v(senn))
wrdata tune_0.1.dat gain
alter vctl dc=1.0
ac dec 50 1k 50meg
let gain=db(v(senp)-v(senn))
wrdata tune_1.0.dat gain
.endc
.end
