testcode: test code against the ac cutoff, whole filter with the counter
.include circuits/lpf.spice
.options method=gear reltol=1e-4

* the counter is left out of the ac searches, because one process can run its
* icarus simulation only once, and it is switched in by alterparam and reset
.param cosim=0
.param vctrl_bt=0.3 vctrl_dect=0.45 vctrl_wcdma=0.8

* transient segments, one for each channel, each with reset, test_en and start
* every segment holds at least 47 periods at 0.634 of the target cutoff after start
* and a run needs 41, so an oscillation more than about 13% slow prints no figure
.param seg_dect=150u seg_wcdma=242u stop=280u
.param rst_at=0.5u test_at=1u start_at=3u
.csparam seg_dect={seg_dect}
.csparam seg_wcdma={seg_wcdma}
.csparam stop={stop}

* supply, reference and control
* vctl has no dc value, because ngspice would take it for the transient operating
* point too, and the ac searches set one with alter, which reset clears
vdd vdd 0 {vdd}
iref vdd iref 5u
vctl vctl_src 0 pwl(0 {vctrl_bt} {seg_dect} {vctrl_bt} {seg_dect+10n} {vctrl_dect}
+ {seg_wcdma} {vctrl_dect} {seg_wcdma+10n} {vctrl_wcdma})
rctl vctl_src vctrl 1k

* test mode
vtest test_src 0 pwl(0 0 {test_at} 0 {test_at+1n} {vdd} {seg_dect} {vdd} {seg_dect+1n} 0
+ {seg_dect+test_at} 0 {seg_dect+test_at+1n} {vdd} {seg_wcdma} {vdd} {seg_wcdma+1n} 0
+ {seg_wcdma+test_at} 0 {seg_wcdma+test_at+1n} {vdd})
rtest test_src test_en 1k
ctest test_en 0 10f

* mixer output, 500 kohm and 0.5 pf per side, with its common-mode current
vsrcp srcp 0 dc 0.6 ac 0.5
vsrcn srcn 0 dc 0.6 ac 0.5 180
rsp srcp inp 500k
rsn srcn inn 500k
csp inp 0 0.5p
csn inn 0 0.5p
icmp 0 inp 2u
icmn 0 inn 2u

* next stage virtual grounds
vlp outp 0 0.55
vln outn 0 0.55

xlpf vdd 0 inp inn outp outn vctrl iref test_en osc_out lpf
cosc osc_out 0 10f

* counter clock, reset and start
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rclk clk_src clk_a 100
vrst rst_src 0 pwl(0 0 {rst_at} 0 {rst_at+1n} {vdd} {seg_dect} {vdd} {seg_dect+1n} 0
+ {seg_dect+rst_at} 0 {seg_dect+rst_at+1n} {vdd} {seg_wcdma} {vdd} {seg_wcdma+1n} 0
+ {seg_wcdma+rst_at} 0 {seg_wcdma+rst_at+1n} {vdd})
rrst rst_src rst_a 1k
crst rst_a 0 20f
vstart start_src 0 pwl(0 0 {start_at} 0 {start_at+1n} {vdd} {start_at+1u} {vdd} {start_at+1u+1n} 0
+ {seg_dect+start_at} 0 {seg_dect+start_at+1n} {vdd} {seg_dect+start_at+1u} {vdd} {seg_dect+start_at+1u+1n} 0
+ {seg_wcdma+start_at} 0 {seg_wcdma+start_at+1n} {vdd} {seg_wcdma+start_at+1u} {vdd} {seg_wcdma+start_at+1u+1n} 0)
rstart start_src start_a 1k
cstart start_a 0 20f

.if (cosim == 1)
aadc [clk_a rst_a start_a osc_out] [clk rst_n start osc_in] to_logic
acounter [clk rst_n start osc_in] [c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] counter
adac [c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] [code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done_a] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fc_counter_cosim.vvp"] delay=100p
.endif

.control
set num_threads=1
setplot const
compose target values 0.51e6 0.87e6 2.5e6
compose sample values $&seg_dect $&seg_wcdma $&stop
let sample = sample - 20n
let vctrl = vector(3) * 0 - 1
let cutoff = vector(3) * 0 - 1
let vtry = 0
let vlow = 0
let vhigh = 0
let steps = 0
let k = 0

* bisection on the ac cutoff, test mode off
foreach name bt dect wcdma
  let const.vlow = 0.1
  let const.vhigh = 1.0
  let const.steps = 0
  while const.steps lt 24
    let const.vtry = (const.vlow + const.vhigh) / 2
    alter vctl dc=$&const.vtry
    save vlp#branch vln#branch
    ac dec 100 1k 20meg
    let goal = const.target[const.k]
    let gain = db((vlp#branch - vln#branch) / 2e-6)
    let edge = gain[0] - 3
    let fc = -1
    meas ac fc when gain=edge fall=1
    if fc le 0
      echo "no cutoff for $name at vctrl = $&const.vtry"
      break
    end
    if abs(fc / goal - 1) le 0.005
      let const.vctrl[const.k] = const.vtry
      let const.cutoff[const.k] = fc
      alterparam vctrl_{$name} = $&const.vtry
      echo "vctrl_{$name}_v = $&const.vtry"
      break
    end
    if fc lt goal
      let const.vlow = const.vtry
    else
      let const.vhigh = const.vtry
    end
    let const.steps = const.steps + 1
  end
  let const.k = const.k + 1
end

* one transient for all three channels, counter switched in
alterparam cosim=1
reset
save v(vdd) v(done_a) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
* looser tolerance for the 280 us transient only, to bound its run time
option reltol=1e-3
tran 5n $&stop
let half = v(vdd)[0] / 2
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half) + 256 * (v(code8) gt half) + 512 * (v(code9) gt half) + 1024 * (v(code10) gt half)

* code at the end of each segment, against the cutoff found above
let k = 0
foreach name bt dect wcdma
  let at = const.sample[k]
  let fc = const.cutoff[k]
  let done_at = -1
  let code_at = -1
  meas tran done_at find v(done_a) at=$&at
  meas tran code_at find code at=$&at
  if fc gt 0 and done_at gt half and code_at gt 0
    let err = (630.9e6 / code_at - fc) / fc * 100
    let fc_mhz = fc / 1e6
    echo "code_{$name} = $&code_at"
    echo "fc_{$name}_mhz = $&fc_mhz"
    echo "err_{$name}_pct = $&err"
  else
    echo "no code for $name"
  end
  let k = k + 1
end
.endc
.end
