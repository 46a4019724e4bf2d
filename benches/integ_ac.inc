* one point of the integ bench: the dc gain of both int3 copies, and the alone copy's output at
* 100 khz, which marks the end of the range, kept in plot const at index const.point_k
ac dec 5 1 100k
let alone_gain = db(i(vo2p) - i(vo2n))
let loaded_gain = db(i(va4n) - i(va4p))
let alone_dc = -1000
let loaded_dc = -1000
let alone_high = -1000
meas ac alone_dc find alone_gain at=1
meas ac loaded_dc find loaded_gain at=1
meas ac alone_high find alone_gain at=100k
if alone_dc < -999 | loaded_dc < -999 | alone_high < -999
  echo "no gain measured at vctrl = $&const.point_vctrl"
  quit 1
end
let const.alone[const.point_k] = alone_dc
let const.loaded[const.point_k] = loaded_dc
let const.slopes[const.point_k] = alone_high
let const.point_k = const.point_k + 1
