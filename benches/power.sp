power: idle supply power at the 2.5 mhz setting, from a transient
.include circuits/lpf.spice
.include benches/fixture.inc
.options method=gear reltol=1e-4

.control
set num_threads=1
set name = wcdma
setplot const
let target = 2.5e6
let vlow = 0
let vhigh = 0
let glow = 0
let ghigh = 0
let side = 0
let vtry = 0
let fc = 0
let steps = 0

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
echo "vctrl_wcdma_v = $&const.vtry"

* no input signal, supply current averaged once settled
tran 10n 40u
let supply = -v(vdd) * i(vdd)
let average = -1
meas tran average avg supply from=30u to=40u
if average <= 0
  echo "no supply power measured"
  quit 1
end
let power = average * 1e3
echo "power_mw = $&power"
.endc
.end
