startup: settling of every node pair's common mode and vcas after a 10 us supply ramp
.include circuits/lpf.spice
.include benches/ports.inc
.options method=gear reltol=1e-4
.include benches/op.inc

* supply and reference ramp up together from zero, so the transient starts from a dead circuit
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 10u 5u)
vctl vctl 0 0.5
rctl vctl vctrl 1k
vtest test_en 0 0

.control
set num_threads=1
save inp inn xlpf.a2p xlpf.a2n xlpf.a3p xlpf.a3n xlpf.a4p xlpf.a4n xlpf.a5p xlpf.a5n xlpf.vcas

foreach vc 0.1 1.0
  alter vctl dc=$vc
  * every node starts at zero as in a dead circuit, with no operating point at zero supply,
  * which gmin and source stepping failed at ss_cold
  tran 20n 60u uic
  let a1 = (v(inp) + v(inn)) / 2
  let a2 = (v(xlpf.a2p) + v(xlpf.a2n)) / 2
  let a3 = (v(xlpf.a3p) + v(xlpf.a3n)) / 2
  let a4 = (v(xlpf.a4p) + v(xlpf.a4n)) / 2
  let a5 = (v(xlpf.a5p) + v(xlpf.a5n)) / 2
  let vcas = v(xlpf.vcas)
  wrdata startup_{$vc}.dat a1 a2 a3 a4 a5 vcas
end
.endc
.end
