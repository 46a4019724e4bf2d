power: idle supply power at the 2.5 mhz setting, from a transient
.include circuits/lpf.spice
.include benches/fixture.inc
.options method=gear reltol=1e-4
.include benches/op.inc

.csparam search_first=2
.csparam search_tolerance=0.002
.control
set num_threads=1
.endc
.include benches/search.inc
.control
let vsetting = const.found[2]
echo "vctrl_wcdma_v = $&vsetting"
alter vctl dc=vsetting

* no input signal, supply current averaged once settled
tran 10n 40u
let supply = -v(vdd) * i(vdd)
let average = -1
meas tran average avg supply from=30u to=40u
if average <= 0
  echo "no supply power measured"
  quit 1
end
let power = average * 1e3
echo "power_mw = $&power"
.endc
.end
