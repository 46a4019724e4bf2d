recovery: return to the response after bad inputs at the 2.5 mhz setting
.include circuits/lpf.spice
.include benches/ports.inc
.options method=gear reltol=1e-4
.include benches/op.inc

* a 2 ua tone throughout; each bad input lasts from 30 to 50 us
* the search alters vctl alone, and vrun stays at zero until alterparam sets it, because a
* transient fallback of an operating point takes a pwl source at its first point
.param vset=0 vbad=0 testbad=0 burst=0
.csparam search_first=2
.csparam search_tolerance=0.002
.csparam supply={vdd}
vdd vdd 0 {vdd}
iref vdd iref 5u
vctl vctl_search 0 0
vrun vctl vctl_search pwl(0 {vset} 30u {vset} 30.01u {vbad} 50u {vbad} 50.01u {vset})
rctl vctl vctrl 1k
vtest test_en 0 pwl(0 0 30u 0 30.01u {testbad} 50u {testbad} 50.01u 0)

* the second burst cancels the first after ten whole periods
iburstp 0 inp sin(0 {burst} 500k 30u)
iburstn 0 inn sin(0 {-burst} 500k 30u)
iendp 0 inp sin(0 {-burst} 500k 50u)
iendn 0 inn sin(0 {burst} 500k 50u)

.control
set num_threads=1
.endc
.include benches/search.inc
.control
let vsetting = const.found[2]
echo "vctrl_wcdma_v = $&vsetting"
alterparam vset = $&vsetting
* the overdrive is ten times the full scale at 1% thd of the first cut (about 11 ua peak)
let vbads = vector(5) * 0 + vsetting
let vbads[1] = 0
let vbads[2] = supply
let bursts = vector(5) * 0
let bursts[3] = 107e-6
let tests = vector(5) * 0
let tests[4] = supply
* the overdrive case stops with "timestep too small" at inp on a 10 ns maximum step and
* finishes on 2 ns; the output grid stays at 10 ns for the comparison with the reference
let steps = vector(5) * 0 + 10e-9
let steps[3] = 2e-9
let k = 0
foreach case reference vctrl_low vctrl_high overdrive test_mode
  let value = const.vbads[const.k]
  alterparam vbad = $&value
  let value = const.bursts[const.k]
  alterparam burst = $&value
  let value = const.tests[const.k]
  alterparam testbad = $&value
  let step = const.steps[const.k]
  reset
  alter @iinp[sin] = [ 0 2u 500k ]
  alter @iinn[sin] = [ 0 -2u 500k ]
  save senp senn
  tran 10n 130u 0 $&step
  linearize v(senp) v(senn)
  let output = v(senp) - v(senn)
  wrdata recovery_{$case}.dat output
  let const.k = const.k + 1
end
.endc
.end
