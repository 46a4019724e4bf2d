startup: settling after power-up against the operating point at the final sources
.include circuits/lpf.spice
.include benches/ports.inc
.options method=gear reltol=1e-4
.include benches/op.inc

* each source holds its final value for the operating point and its ramp for the transient.
* The iref delay and the test_en level are parameters, so that they survive the resets.
* iref is driven from a ramp voltage, because ngspice's current source takes no pwl delay
.param iref_delay=0 test_level=0
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vramp iref_ramp 0 dc 5 pwl(0 0 10u 5) td={iref_delay}
giref vdd iref iref_ramp 0 1u
vctl vctl 0 0.5
rctl vctl vctrl 1k
vtest test_en 0 dc {test_level * vdd} pwl(0 0 10u {test_level * vdd})

.control
set num_threads=1

* cases: control voltage, iref delay, test_en level, end of the last ramp, end of the record.
* The first operating point is kept at the top of the range, so ramp_hi comes first
setplot const
compose case_vctrl values 1.0 0.1 0.1 1.0
compose case_delay values 0 0 20e-6 0
compose case_test values 0 0 0 1
compose case_start values 10e-6 10e-6 30e-6 10e-6
compose case_stop values 60e-6 60e-6 80e-6 60e-6
let case_k = 0

* operating point of each case at its final sources, the settled values of its record.
* Every operating point is taken with test_en low. In test mode negres holds its gates on
* capacitors with no dc path, so there is no operating point to compare with: Newton and its
* fallbacks ended in the dead bias at tt. The bias and the node pairs' common modes of the
* test-mode record settle within 5 mV of the normal-mode values at tt
foreach case ramp_hi ramp_lo iref_late test_mode
  alterparam test_level = 0
  reset
  let const.ns_goal = const.case_vctrl[const.case_k]
.include benches/op_move.inc
  let value = const.case_delay[const.case_k]
  alterparam iref_delay = $&value
  reset
  alter vctl dc=const.ns_goal
  op
  let start = const.case_start[const.case_k]
  let a1 = (v(inp) + v(inn)) / 2
  let a2 = (v(xlpf.a2p) + v(xlpf.a2n)) / 2
  let a3 = (v(xlpf.a3p) + v(xlpf.a3n)) / 2
  let a4 = (v(xlpf.a4p) + v(xlpf.a4n)) / 2
  let a5 = (v(xlpf.a5p) + v(xlpf.a5n)) / 2
  let vref = v(xlpf.vref)
  let vcas = v(xlpf.vcas)
  let vbp = v(xlpf.vbp)
  let step_out = v(xlpf.xbias.step_out)
  let stop = const.case_stop[const.case_k]
  echo "start $&start" > startup_{$case}_op.dat
  echo "stop $&stop" >> startup_{$case}_op.dat
  echo "vref $&vref" >> startup_{$case}_op.dat
  echo "a1 $&a1" >> startup_{$case}_op.dat
  echo "a2 $&a2" >> startup_{$case}_op.dat
  echo "a3 $&a3" >> startup_{$case}_op.dat
  echo "a4 $&a4" >> startup_{$case}_op.dat
  echo "a5 $&a5" >> startup_{$case}_op.dat
  echo "vcas $&vcas" >> startup_{$case}_op.dat
  echo "vbp $&vbp" >> startup_{$case}_op.dat
  echo "step_out $&step_out" >> startup_{$case}_op.dat
  let const.case_k = const.case_k + 1
end

* the transients start from zero as a dead circuit does, with no operating point at zero
* supply, which gmin and source stepping failed at ss_cold. The step is held to 10 ns, because
* at ff_cold the ramps stopped with "timestep too small" at inp about 6.1 us in, with vdd near
* 0.8 v, on the free step, on 20 ns, with reltol 1e-3 and with rshunt
save inp inn xlpf.a2p xlpf.a2n xlpf.a3p xlpf.a3n xlpf.a4p xlpf.a4n xlpf.a5p xlpf.a5n xlpf.vcas xlpf.vbp xlpf.xbias.step_out
let const.case_k = 0
foreach case ramp_hi ramp_lo iref_late test_mode
  let value = const.case_delay[const.case_k]
  alterparam iref_delay = $&value
  let value = const.case_test[const.case_k]
  alterparam test_level = $&value
  reset
  alter vctl dc=const.case_vctrl[const.case_k]
  let value = const.case_stop[const.case_k]
  tran 20n $&value 0 10n uic
  let a1 = (v(inp) + v(inn)) / 2
  let a2 = (v(xlpf.a2p) + v(xlpf.a2n)) / 2
  let a3 = (v(xlpf.a3p) + v(xlpf.a3n)) / 2
  let a4 = (v(xlpf.a4p) + v(xlpf.a4n)) / 2
  let a5 = (v(xlpf.a5p) + v(xlpf.a5n)) / 2
  let vcas = v(xlpf.vcas)
  let vbp = v(xlpf.vbp)
  let step_out = v(xlpf.xbias.step_out)
  wrdata startup_{$case}.dat a1 a2 a3 a4 a5 vcas vbp step_out
  let const.case_k = const.case_k + 1
end
.endc
.end
