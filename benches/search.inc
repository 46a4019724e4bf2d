* control-voltage search for the channel settings
* the including deck names its first setting with .csparam search_first (0 bt, 1 dect,
* 2 wcdma) and the relative tolerance of the cutoff with .csparam search_tolerance, and
* reads const.found (v) and const.cutoffs (hz) in a later control block.
* it must drive vctl and sense the output current as v(senp) - v(senn), as
* benches/fixture.inc does.
* every control voltage tried is kept with its cutoff, so the ends of the range are run
* once, and each later setting starts from the closest pair of tries around it; each try
* (search_try.inc) moves the kept operating point to its control voltage (op_move.inc), which
* resets the circuit, so the including deck alters its other sources after the search
.control
setplot const
compose targets values 0.51e6 0.87e6 2.5e6
let found = targets * 0 - 1
let cutoffs = targets * 0 - 1
let search_k = $&search_first
let search_v = vector(2)
let search_g = vector(2)
let search_fc = 0
let search_goal = 0
let search_try = 0
let search_side = 0
let search_steps = 0
let search_i = 0
let search_d = 0
let search_near = -1
compose search_ends values 1.0 0.1
* the tries: control voltage and ln(cutoff / 1 hz)
let search_n = 0
let search_tv = vector(64) * 0
let search_tf = vector(64) * 0

* both ends of the control range, which must bracket every setting
while const.search_n lt 2
  let const.search_try = const.search_ends[const.search_n]
.include benches/search_try.inc
end

while const.search_k lt length(const.targets)
  let const.search_goal = const.targets[const.search_k]

  * the closest tries below and above the setting, or a try already within tolerance
  let const.search_g[0] = -1e30
  let const.search_g[1] = 1e30
  let const.search_near = -1
  let const.search_i = 0
  while const.search_i lt const.search_n
    let const.search_d = const.search_tf[const.search_i] - ln(const.search_goal)
    if abs(exp(const.search_d) - 1) le $&search_tolerance
      let const.search_near = const.search_i
    end
    if const.search_d lt 0 and const.search_d gt const.search_g[0]
      let const.search_v[0] = const.search_tv[const.search_i]
      let const.search_g[0] = const.search_d
    end
    if const.search_d ge 0 and const.search_d lt const.search_g[1]
      let const.search_v[1] = const.search_tv[const.search_i]
      let const.search_g[1] = const.search_d
    end
    let const.search_i = const.search_i + 1
  end
  let search_open = (const.search_g[0] lt -1e29) + (const.search_g[1] gt 1e29)
  if const.search_near lt 0 and search_open gt 0
    echo "search: setting $&const.search_goal Hz lies outside the control range"
    quit 1
  end
  let const.search_fc = 0
  if const.search_near ge 0
    let const.search_try = const.search_tv[const.search_near]
    let const.search_fc = exp(const.search_tf[const.search_near])
  end

  * illinois false position on ln(fc / target) against ln(vctrl), since the cutoff goes
  * nearly as 1 / vctrl
  let const.search_steps = 0
  let const.search_side = 0
  while abs(const.search_fc / const.search_goal - 1) gt $&search_tolerance
    if const.search_steps gt 12 or const.search_n ge 64
      echo "search: no control voltage found for $&const.search_goal Hz"
      quit 1
    end
    let search_u0 = ln(const.search_v[0])
    let search_u1 = ln(const.search_v[1])
    let const.search_try = exp(search_u0 - const.search_g[0] * (search_u1 - search_u0) / (const.search_g[1] - const.search_g[0]))
.include benches/search_try.inc
    let deviation = ln(const.search_fc / const.search_goal)
    if deviation * const.search_g[0] gt 0
      let const.search_v[0] = const.search_try
      let const.search_g[0] = deviation
      if const.search_side lt 0
        let const.search_g[1] = const.search_g[1] / 2
      end
      let const.search_side = -1
    else
      let const.search_v[1] = const.search_try
      let const.search_g[1] = deviation
      if const.search_side gt 0
        let const.search_g[0] = const.search_g[0] / 2
      end
      let const.search_side = 1
    end
    let const.search_steps = const.search_steps + 1
  end
  let const.found[const.search_k] = const.search_try
  let const.cutoffs[const.search_k] = const.search_fc
  let const.search_k = const.search_k + 1
end
setplot const
.endc
