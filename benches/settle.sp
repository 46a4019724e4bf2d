settle: period of each rising edge of osc_out after test_en rises
.include circuits/lpf.spice
.include benches/ports.inc
.options method=gear reltol=1e-4
.include benches/op.inc

* supply, reference and control
* test_en rises in the transient only, so the ac search runs with the test mode off
* the setting (0 bt, 1 dect, 2 wcdma) is set by signoff sim --at. with from set to another
* setting, vctrl starts there and steps to the setting 10 ns into the transient
.param setting=0 from=-1 step=0 test_at=1u stop=110u
.csparam setting={setting}
.csparam from={from}
.csparam stop={stop}
vdd vdd 0 {vdd}
iref vdd iref 5u
vctl vctl_search 0 0.5
vrun vctl vctl_search pwl(0 0 10n 0 20n {step})
rctl vctl vctrl 1k
vtest test_src 0 pwl(0 0 {test_at} 0 {test_at+1n} {vdd})
rtest test_src test_en 1k
cosc osc_out 0 10f

.csparam search_first={from >= 0 ? min(setting, from) : setting}
.csparam search_tolerance=0.002
.control
set num_threads=1
.endc
.include benches/search.inc
.control
let vsetting = const.found[$&setting]
let vstart = vsetting
if $&from ge 0
  let vstart = const.found[$&from]
  let vstep = vsetting - vstart
  alterparam step = $&vstep
  reset
end
echo "vctrl_v = $&vsetting"
echo "vctrl_start_v = $&vstart"
alter vctl dc=vstart

save v(osc_out) v(vdd)
tran 5n $&stop
wrdata settle_osc_out.dat v(osc_out)
wrdata settle_vdd.dat v(vdd)
.endc
.end
