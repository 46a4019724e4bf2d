osc_amplitude: test oscillation against its amplitude, negres tail swept
.include circuits/lpf.spice
.include benches/ports.inc
.options method=gear reltol=1e-4
.include benches/op.inc

* the negres tail resistor, the setting (0 bt, 1 dect, 2 wcdma) and the source resistance
* are set by signoff sim --at
.param tail=200u setting=0 source=500k test_at=1u stop=65u
.csparam tail={tail}
.csparam setting={setting}
.csparam source={source}
.csparam stop={stop}
vdd vdd 0 {vdd}
iref vdd iref 5u
vctl vctl 0 0.5
rctl vctl vctrl 1k
vtest test_src 0 pwl(0 0 {test_at} 0 {test_at+1n} {vdd})
rtest test_src test_en 1k

.control
set num_threads=1
alterparam negres tail_length=$&tail
reset
.endc
.csparam search_first={setting}
.csparam search_tolerance=0.002
.include benches/search.inc
.control
let vsetting = const.found[$&setting]
let cutoff = const.cutoffs[$&setting]
echo "vctrl_v = $&vsetting"
wrdata osc_cutoff.dat cutoff
alter vctl dc=vsetting
alter rsp $&source
alter rsn $&source

save v(xlpf.a2p) v(xlpf.a2n)
tran 5n $&stop
let a2 = v(xlpf.a2p) - v(xlpf.a2n)
wrdata osc_a2.dat a2
.endc
.end
