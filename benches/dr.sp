dr: dynamic range at the 2.5 mhz setting, 1% thd full scale over .noise up to the cutoff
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

* illinois false position on ln(fc / target) between the ends of the control range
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
if glow > 0 | ghigh < 0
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
  if fc < const.target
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

* response for the cutoff, output noise density of the differential output current
ac dec 100 1k 20meg
let gain = db(v(senp)-v(senn))
wrdata dr_ac.dat gain
noise v(senp,senn) iinp dec 50 5k 10meg
setplot previous
wrdata dr_noise.dat onoise_spectrum

* 500 khz at rising amplitude, the last four of twelve periods kept
foreach amplitude 2u 4u 6u 8u 11u 15u 20u
  alter @iinp[sin] = [ 0 $amplitude 500k ]
  alter @iinn[sin] = [ 0 -$amplitude 500k ]
  tran 5n 24u 16u 5n
  linearize v(senp) v(senn)
  let output = v(senp) - v(senn)
  wrdata dr_tran_{$amplitude}.dat output
end
.endc
.end
