integ: dc current gain of the int3 integrator at both ends of the control range
.include circuits/lpf.spice
.include circuits/bias.spice
.options method=gear reltol=1e-4
.include benches/op.inc
.include build/nodesets/integ_nodesets.inc

vdd vdd 0 {vdd}
iref vdd iref 5u
vctl vctl 0 0.1
rctl vctl vctrl 1k
xbias vdd 0 iref vctrl vref vcas vbb vbp vbpc vbpc_aux bias

* int3 at its ladder sizes, with its neighbours' nodes held at vref
x3 vdd 0 ap an o1p o1n o2p o2n vbp vbpc vcas vbb vcas vbp integ_c3
eneighbour hold 0 vref 0 1
vo1p hold o1p 0
vo1n hold o1n 0
vo2p hold o2p 0
vo2n hold o2n 0

* bench-only dc servo: holds the near-lossless node pair at vref, open at every ac frequency used
lservop ap hold 1e15
lservon an hold 1e15
iinp 0 ap dc 0 ac 0.5
iinn 0 an dc 0 ac -0.5

.control
set num_threads=1
setplot const
let gains = vector(2)
let slopes = vector(2)
let index = 0

* operating points from the top of the range down in steps of 1.58 times, each kept as the
* nodesets of the next: from a dead circuit Newton fails at the bottom of the range with int3
* as schematic at ss_hot, and the transient fallback leaves the servo inductors without current
foreach vc 1.0 0.631 0.398 0.251 0.158 0.1
  alter vctl dc=$vc
  op
.include build/nodesets/integ_keep.inc
  reset
  if ($vc eq 1.0) or ($vc eq 0.1)
    alter vctl dc=$vc
    ac dec 5 1 100k
    let gain = db(i(vo2p) - i(vo2n))
    let dc = -1000
    let high = -1000
    meas ac dc find gain at=1
    meas ac high find gain at=100k
    if dc < -999 | high < -999
      echo "no gain measured at vctrl = $vc"
      quit 1
    end
    let const.gains[const.index] = dc
    let const.slopes[const.index] = high
    let const.index = const.index + 1
  end
end

* above the loss pole the output current is g_eff over omega c, so the larger one marks the higher cutoff
let low_end = 0
let high_end = 1
if const.slopes[0] gt const.slopes[1]
  let low_end = 1
  let high_end = 0
end
let gain_lo = const.gains[low_end]
let gain_hi = const.gains[high_end]
echo "gain_lo_db = $&gain_lo"
echo "gain_hi_db = $&gain_hi"
.endc
.end
