channels: ripple and attenuation at the three channel settings
.include circuits/lpf.spice
.include benches/fixture.inc
.options method=gear reltol=1e-4

.control
set num_threads=1
setplot const
let target_bt = 0.51e6
let target_dect = 0.87e6
let target_wcdma = 2.5e6
let target = 0
let vlow = 0
let vhigh = 0
let glow = 0
let ghigh = 0
let side = 0
let vtry = 0
let fc = 0
let steps = 0

foreach name bt dect wcdma
  let const.target = target_{$name}

  * illinois false position on ln(fc / target) between the ends of the control range, either direction
  foreach vc 0.1 1.0
    alter vctl dc=$vc
    ac dec 40 1k 50meg
    let gain = db(v(senp)-v(senn))
    let edge = gain[0] - 3
    let fc = -1
    meas ac fc when gain=edge fall=1
    if fc <= 0
      echo "search failed at vctrl = $vc"
      quit 1
    end
    if $vc < 0.5
      let const.vlow = $vc
      let const.glow = ln(fc / target)
    else
      let const.vhigh = $vc
      let const.ghigh = ln(fc / target)
    end
  end
  if glow * ghigh > 0
    echo "setting $name lies outside the control range"
    quit 1
  end
  let const.steps = 0
  let const.side = 0
  let const.fc = 0
  while abs(const.fc / const.target - 1) > 0.002
    if const.steps > 12
      echo "no control voltage found for $name"
      quit 1
    end
    let const.vtry = vlow - glow * (vhigh - vlow) / (ghigh - glow)
    alter vctl dc=const.vtry
    ac dec 40 1k 50meg
    let gain = db(v(senp)-v(senn))
    let edge = gain[0] - 3
    let fc = -1
    meas ac fc when gain=edge fall=1
    if fc <= 0
      echo "search failed for $name"
      quit 1
    end
    let const.fc = fc
    * the end whose error has the same sign is replaced, so the map may run either way
    if ln(fc / const.target) * glow > 0
      let const.vlow = const.vtry
      let const.glow = ln(fc / const.target)
      if const.side < 0
        let const.ghigh = const.ghigh / 2
      end
      let const.side = -1
    else
      let const.vhigh = const.vtry
      let const.ghigh = ln(fc / const.target)
      if const.side > 0
        let const.glow = const.glow / 2
      end
      let const.side = 1
    end
    let const.steps = const.steps + 1
  end
  echo "vctrl_{$name}_v = $&const.vtry"

  * both signs of the common-mode current, both ends of the load window
  foreach icm 2e-6 -2e-6
    foreach vload 0.45 0.70
      alter icmp dc=$icm
      alter icmn dc=$icm
      alter vlp dc=$vload
      alter vln dc=$vload
      ac dec 100 1k 20meg
      let gain = db(v(senp)-v(senn))
      wrdata ch_{$name}_{$icm}_{$vload}.dat gain
    end
  end
  alter icmp dc=2e-6
  alter icmn dc=2e-6
  alter vlp dc=0.55
  alter vln dc=0.55
end
.endc
.end
