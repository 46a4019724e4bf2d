dr: dynamic range at the 2.5 mhz setting, 1% thd full scale over .noise up to the cutoff
.include circuits/lpf.spice
.include benches/fixture.inc
.options method=gear reltol=1e-4
.include benches/op.inc

.csparam search_first=2
* the noise is taken up to the cutoff found, so 1% of the setting is close enough
.csparam search_tolerance=0.01
.control
set num_threads=1
.endc
.include benches/search.inc
.control
let vsetting = const.found[2]
echo "vctrl_wcdma_v = $&vsetting"
alter vctl dc=vsetting
let fcut = 0

* response for the cutoff, output noise density of the differential output current
ac dec 100 1k 20meg
let gain = db(v(senp)-v(senn))
wrdata dr_ac.dat gain
let edge = gain[0] - 3
let fc = -1
meas ac fc when gain=edge fall=1
if fc le 0
  echo "no cutoff at the 2.5 mhz setting"
  quit 1
end
let const.fcut = fc
noise v(senp,senn) iinp dec 50 5k 10meg
setplot previous
wrdata dr_noise.dat onoise_spectrum

* every device's noise integrated from 10 khz to the cutoff, for the breakdown by class
noise v(senp,senn) iinp lin 1000 10k $&const.fcut 1
set filetype=ascii
write dr_noise_devices.raw

* 500 khz at rising amplitude, the last four of twelve periods kept; the 1% point lay between
* 6 and 11 uA at every corner, so 2 and 13 uA are left out to save two transients
foreach amplitude 4u 6u 8u 11u
  alter @iinp[sin] = [ 0 $amplitude 500k ]
  alter @iinn[sin] = [ 0 -$amplitude 500k ]
  tran 5n 24u 16u 5n
  linearize v(senp) v(senn)
  let output = v(senp) - v(senn)
  wrdata dr_tran_{$amplitude}.dat output
end
.endc
.end
