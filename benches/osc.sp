osc: test oscillation against 0.634 fc at the 2.5 mhz setting, source at 500 kohm and open
.include circuits/lpf.spice
.include benches/ports.inc
.options method=gear reltol=1e-4
.include benches/op.inc

* supply, reference and control
* test_en rises in the transient only, so the ac search runs with the test mode off
.param test_at=1u stop=20u
.csparam stop={stop}
vdd vdd 0 {vdd}
iref vdd iref 5u
vctl vctl 0 0.5
rctl vctl vctrl 1k
vtest test_src 0 pwl(0 0 {test_at} 0 {test_at+1n} {vdd})
rtest test_src test_en 1k

.csparam search_first=2
* the figures are taken against the cutoff found, so 1% of the setting is close enough
.csparam search_tolerance=0.01
.control
set num_threads=1
.endc
.include benches/search.inc
.control
let vsetting = const.found[2]
let cutoff = const.cutoffs[2]
echo "vctrl_v = $&vsetting"
wrdata osc_cutoff.dat cutoff
alter vctl dc=vsetting

* source at 500 kohm, then open (5 mohm a side)
* the transients at reltol 1e-3, as in the testcode bench: at tt the settled period moved
* by 0.01% against 1e-4, with 31% fewer steps (note on the test-mode blocks)
save v(xlpf.a2p) v(xlpf.a2n)
option reltol=1e-3
tran 5n $&stop
let a2 = v(xlpf.a2p) - v(xlpf.a2n)
wrdata osc_a2.dat a2

* reset, so the operating point does not start from the end of the first transient, where
* the fallback failed at ff_cold while it finished from a fresh circuit
reset
alter vctl dc=vsetting
alter rsp 5meg
alter rsn 5meg
save v(xlpf.a2p) v(xlpf.a2n)
option reltol=1e-3
tran 5n $&stop
let a2 = v(xlpf.a2p) - v(xlpf.a2n)
wrdata osc_a2_open.dat a2
.endc
.end
