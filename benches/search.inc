* control-voltage search for the channel settings
* the including deck names its first setting with .csparam search_first (0 bt, 1 dect,
* 2 wcdma) and reads const.found (v) and const.cutoffs (hz) in a later control block.
* it must drive vctl and sense the output current as v(senp) - v(senn), as
* benches/fixture.inc does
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
compose search_ends values 0.1 1.0

while const.search_k lt length(const.targets)
  let const.search_goal = const.targets[const.search_k]

  * both ends of the control range bracket the setting
  let const.search_steps = 0
  while const.search_steps lt 2
    let const.search_v[const.search_steps] = const.search_ends[const.search_steps]
    alter vctl dc=const.search_ends[const.search_steps]
    ac dec 40 1k 50meg
    let gain = db(v(senp) - v(senn))
    let edge = gain[0] - 3
    let fc = -1
    meas ac fc when gain=edge fall=1
    if fc le 0
      echo "search: no cutoff at the end of the control range"
      quit 1
    end
    let const.search_g[const.search_steps] = ln(fc / const.search_goal)
    let const.search_steps = const.search_steps + 1
  end
  if const.search_g[0] * const.search_g[1] gt 0
    echo "search: setting $&const.search_goal Hz lies outside the control range"
    quit 1
  end

  * illinois false position on ln(fc / target)
  let const.search_steps = 0
  let const.search_side = 0
  let const.search_fc = 0
  while abs(const.search_fc / const.search_goal - 1) gt 0.002
    if const.search_steps gt 12
      echo "search: no control voltage found for $&const.search_goal Hz"
      quit 1
    end
    let const.search_try = const.search_v[0] - const.search_g[0] * (const.search_v[1] - const.search_v[0]) / (const.search_g[1] - const.search_g[0])
    alter vctl dc=const.search_try
    ac dec 40 1k 50meg
    let gain = db(v(senp) - v(senn))
    let edge = gain[0] - 3
    let fc = -1
    meas ac fc when gain=edge fall=1
    if fc le 0
      echo "search: no cutoff at vctrl = $&const.search_try"
      quit 1
    end
    let const.search_fc = fc
    let deviation = ln(fc / const.search_goal)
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
