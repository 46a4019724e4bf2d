* one try of the control-voltage search (search.inc): the cutoff at vctrl = const.search_try,
* recorded as a try and left in const.search_fc; the operating point is moved there first
* (op_move.inc), so the ac analysis starts from nodesets at its own solution
let const.ns_goal = const.search_try
.include benches/op_move.inc
alter vctl dc=const.search_try
ac dec 40 10k 10meg
let gain = db(v(senp) - v(senn))
let edge = gain[0] - 3
let fc = -1
meas ac fc when gain=edge fall=1
if fc le 0
  echo "search: no cutoff at vctrl = $&const.search_try"
  quit 1
end
let const.search_fc = fc
let const.search_tv[const.search_n] = const.search_try
let const.search_tf[const.search_n] = ln(fc)
let const.search_n = const.search_n + 1
