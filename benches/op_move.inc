* moves the kept operating point (op_keep.inc) to the control voltage const.ns_goal, in
* steps of at most 1.6 times in vctrl, each one kept; the last is at the goal with the
* sources that the including deck has altered
* from a dead circuit gmin stepping converges at the top of the control range at every corner,
* where lower control voltages end in the transient fallback, so the first point is kept there
if const.ns_vctrl le 0
  alter vctl dc=1.0
.include benches/op_keep.inc
end
let const.ns_steps = ceil(abs(ln(const.ns_goal / const.ns_vctrl)) / ln(1.6) - 1e-9)
if const.ns_steps lt 1
  let const.ns_steps = 1
end
let const.ns_from = const.ns_vctrl
let const.ns_i = 1
while const.ns_i le const.ns_steps
  if const.ns_i lt const.ns_steps
    alter vctl dc=exp(ln(const.ns_from) + ln(const.ns_goal / const.ns_from) * const.ns_i / const.ns_steps)
  else
    alter vctl dc=const.ns_goal
  end
.include benches/op_keep.inc
  let const.ns_i = const.ns_i + 1
end
