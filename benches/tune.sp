tune: cutoff over the control range
.include circuits/lpf.spice
.include benches/fixture.inc
.options method=gear reltol=1e-4
.include benches/op.inc

* the ends give the rows; the points between them are for the datasheet's tuning curve
.control
set num_threads=1
foreach vctrl 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  let const.ns_goal = $vctrl
.include benches/op_move.inc
  alter vctl dc=$vctrl
  ac dec 50 1k 50meg
  let gain=db(v(senp)-v(senn))
  wrdata tune_{$vctrl}.dat gain
end
.endc
.end
