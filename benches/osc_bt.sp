osc_bt: test oscillation against 0.634 fc at the 0.51 mhz setting, 500 kohm source
.include circuits/lpf.spice
.include benches/ports.inc
.options method=gear reltol=1e-4
.include benches/op.inc

* test_en rises in the transient only, so the ac search runs with the test mode off
* the step is scaled from the osc bench's 5 ns at 2.5 mhz, about 150 points a period
.param setting=0 test_at=1u stop=65u step=20n
.csparam setting={setting}
.csparam stop={stop}
.csparam step={step}
vdd vdd 0 {vdd}
iref vdd iref 5u
vctl vctl 0 0.5
rctl vctl vctrl 1k
vtest test_src 0 pwl(0 0 {test_at} 0 {test_at+1n} {vdd})
rtest test_src test_en 100
cosc osc_out 0 10f

* the oscillation under mismatch is held to 0.634 of each sample's own cutoff, found within 0.2%
* the other settings (1 dect, 2 wcdma) run the same case with signoff sim --at setting=N
.csparam search_first={setting}
.csparam search_tolerance=0.002
.control
set num_threads=1
.endc
.include benches/search.inc
.control
let vsetting = const.found[$&setting]
let cutoff = const.cutoffs[$&setting]
echo "vctrl_v = $&vsetting"
wrdata osc_cutoff.dat cutoff

* the transient's operating point is kept at the setting first, because from the search's last
* try its newton at reltol 1e-3 ran into nan at the bias block on two samples
let const.ns_goal = vsetting
.include benches/op_move.inc
alter vctl dc=vsetting

save v(xlpf.a2p) v(xlpf.a2n) v(osc_out) v(vdd)
option reltol=1e-3
tran $&step $&stop
let a2 = v(xlpf.a2p) - v(xlpf.a2n)
wrdata osc_a2.dat a2
wrdata osc_out.dat v(osc_out)
wrdata osc_vdd.dat v(vdd)
.endc
.end
