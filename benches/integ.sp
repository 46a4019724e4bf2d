integ: dc current gain of int3, alone and loaded as in the ladder, at both ends of the control range and the 2.5 mhz setting
.include circuits/lpf.spice
.include circuits/bias.spice
.include circuits/integ_l.spice
.include circuits/integ_term.spice
.include circuits/out_stage.spice
.include circuits/testsw.spice
.include circuits/cmfb_in.spice
.include circuits/negres.spice
.include circuits/osc_comp.spice
.include benches/fixture.inc
.options method=gear reltol=1e-4
.include benches/op.inc
.include build/nodesets/integ_gain_nodesets.inc

* int3 fixture on a supply, reference and control of its own, all at zero while the whole
* filter above finds the 2.5 mhz setting; parameters, so that they survive the resets
.param fixture_on=0
.param fixture_vctrl=1.0
vdd3 vdd3 0 {vdd*fixture_on}
iref3 vdd3 iref3 {5u*fixture_on}
vctl3 vctl3 0 {fixture_vctrl*fixture_on}
rctl3 vctl3 vctrl3 1k
xbias vdd3 0 iref3 vctrl3 vref vcas vbb vbp vbpc vbpc_aux bias
eneighbour hold 0 vref 0 1

* int3 alone at its ladder sizes, with its neighbours' nodes held at vref
x3 vdd3 0 ap an o1p o1n o2p o2n vbp vbpc vcas vbb vcas vbp integ_c3
vo1p hold o1p 0
vo1n hold o1n 0
vo2p hold o2p 0
vo2n hold o2n 0

* int3 loaded as the ladder loads a3: int2's second and int4's first output branch drain into
* it, from copies of those integrators as lpf instantiates them, their own nodes held at vref
xint3 vdd3 0 a3p a3n a2p a2n a4n a4p vbp vbpc vcas vbb vcas vbp integ_c3
xint2 vdd3 0 hold hold hold hold a3n a3p vbp vbpc vcas vbb integ_l fingers=6 cw=34.4u cl=34.4u rl=2.35u
xint4 vdd3 0 hold hold a3p a3n hold hold vbp vbpc vcas vbb integ_l fingers=6 cw=34.1u cl=34.1u rl=2.41u
va2p hold a2p 0
va2n hold a2n 0
va4p hold a4p 0
va4n hold a4n 0

* bench-only dc servo: holds each near-lossless node pair at vref, open at every ac frequency used
lservop ap hold 1e15
lservon an hold 1e15
lservo3p a3p hold 1e15
lservo3n a3n hold 1e15
ialonep 0 ap dc 0 ac 0.5
ialonen 0 an dc 0 ac -0.5
iloadedp 0 a3p dc 0 ac 0.5
iloadedn 0 a3n dc 0 ac -0.5

.csparam search_first=2
* the gain moves little with the control voltage, so 1% of the setting is close enough
.csparam search_tolerance=0.01
.control
set num_threads=1
setplot const
let alone = vector(3)
let loaded = vector(3)
let slopes = vector(3)
let point_k = 0
let point_vctrl = 1.0

* every operating point of the fixture starts from nodesets copied from the whole filter at the
* same control voltage (integ_gain_seed.inc). From a dead circuit the bias block without the
* ladder around it fails Newton, gmin and source stepping at the top of the range at
* ff_cold_pw, and the transient fallback stalls there. The top of the range is copied before
* the search, which the fixture sits out, since the search leaves the filter at the setting
let const.ns_goal = 1.0
.include benches/op_move.inc
alter vctl dc=1.0
op
.include build/nodesets/integ_gain_seed.inc
alterparam nodeset_gain_on = 0
.endc
.include benches/search.inc
.control
let vsetting = const.found[2]
echo "vctrl_wcdma_v = $&vsetting"
let const.ns_goal = vsetting
.include benches/op_move.inc

* top of the range, the filter kept at the setting
alterparam fixture_on = 1
alterparam nodeset_gain_on = 1
reset
alter vctl dc=const.vsetting
let const.point_vctrl = 1.0
.include benches/integ_ac.inc

* the setting, then the bottom of the range
foreach at_bottom 0 1
  if $at_bottom eq 1
    let const.ns_goal = 0.1
.include benches/op_move.inc
  end
  alter vctl dc=const.ns_goal
  op
.include build/nodesets/integ_gain_seed.inc
  let const.point_vctrl = const.ns_goal
  alterparam fixture_vctrl = $&const.point_vctrl
  reset
  alter vctl dc=const.point_vctrl
.include benches/integ_ac.inc
end

* above the loss pole the output current is g_eff over omega c, so the larger one marks the higher cutoff
setplot const
let low_end = 0
let high_end = 2
if slopes[0] gt slopes[2]
  let low_end = 2
  let high_end = 0
end
let gain_lo = alone[low_end]
let gain_hi = alone[high_end]
let gain_wcdma = alone[1]
let loaded_lo = loaded[low_end]
let loaded_hi = loaded[high_end]
let loaded_wcdma = loaded[1]
echo "gain_lo_db = $&gain_lo"
echo "gain_hi_db = $&gain_hi"
echo "gain_wcdma_db = $&gain_wcdma"
echo "loaded_lo_db = $&loaded_lo"
echo "loaded_hi_db = $&loaded_hi"
echo "loaded_wcdma_db = $&loaded_wcdma"
.endc
.end
