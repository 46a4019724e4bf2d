settle: period of each rising edge of osc_out after test_en rises
.include circuits/lpf.spice
.include benches/ports.inc
.options method=gear reltol=1e-4
.include benches/op.inc

* supply, reference and control
* test_en rises in the transient only, so the ac search runs with the test mode off
* the setting (0 bt, 1 dect, 2 wcdma) is set by signoff sim --at
.param setting=0 test_at=1u stop=110u
.csparam setting={setting}
.csparam stop={stop}
vdd vdd 0 {vdd}
iref vdd iref 5u
vctl vctl 0 0.5
rctl vctl vctrl 1k
vtest test_src 0 pwl(0 0 {test_at} 0 {test_at+1n} {vdd})
rtest test_src test_en 1k
cosc osc_out 0 10f

.csparam search_first={setting}
.control
set num_threads=1
.endc
.include benches/search.inc
.control
let vsetting = const.found[$&setting]
echo "vctrl_v = $&vsetting"
alter vctl dc=vsetting

save v(osc_out) v(vdd)
tran 5n $&stop
wrdata settle_osc_out.dat v(osc_out)
wrdata settle_vdd.dat v(vdd)
.endc
.end
