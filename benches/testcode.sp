testcode: test code against the ac cutoff, whole filter with the counter
.include circuits/lpf.spice
.include benches/ports.inc
.options method=gear reltol=1e-4
.include benches/op.inc

* the counter is left out of the ac searches, because one process can run its
* icarus simulation only once, and it is switched in by alterparam and reset
.param cosim=0
.param vctrl_bt=0 vctrl_dect=0 vctrl_wcdma=0

* transient segments, one for each channel from the top of the range down, each with reset,
* test_en and start. the first starts from the operating point at its control voltage, the
* others from a control step, and their start waits out the step (settle bench, from setting)
* a segment holds the counter's edges (5 ignored and 9 counted) and one more at 1.13 times
* the period at 0.634 of the target cutoff after start, so an oscillation more than about
* 13% slow prints no figure
.param edges=15 slack=1.13 start_first=3u start_step=10u
.param seg_dect={start_first + edges * slack / (0.634 * 2.5e6)}
.param seg_bt={seg_dect + start_step + edges * slack / (0.634 * 0.87e6)}
.param stop={seg_bt + start_step + edges * slack / (0.634 * 0.51e6)}
.param rst_at=0.5u test_at=1u
.csparam seg_dect={seg_dect}
.csparam seg_bt={seg_bt}
.csparam stop={stop}

* supply, reference and control
* the ac searches alter vctl alone, and vrun stays at zero until alterparam sets its steps,
* because a transient fallback of an operating point takes a pwl source at its first point
* while newton takes the altered dc value
vdd vdd 0 {vdd}
iref vdd iref 5u
vctl vctl_search 0 0
vrun vctl_src vctl_search pwl(0 {vctrl_wcdma} {seg_dect} {vctrl_wcdma} {seg_dect+10n} {vctrl_dect}
+ {seg_bt} {vctrl_dect} {seg_bt+10n} {vctrl_bt})
rctl vctl_src vctrl 1k

* test mode
vtest test_src 0 pwl(0 0 {test_at} 0 {test_at+1n} {vdd} {seg_dect} {vdd} {seg_dect+1n} 0
+ {seg_dect+test_at} 0 {seg_dect+test_at+1n} {vdd} {seg_bt} {vdd} {seg_bt+1n} 0
+ {seg_bt+test_at} 0 {seg_bt+test_at+1n} {vdd})
rtest test_src test_en 1k
ctest test_en 0 10f

cosc osc_out 0 10f

* counter clock, reset and start
* a sine clock keeps the pulse's four breakpoints a period out of the transient, which tripled
* its run time, and the bridge squares it at vdd/2 as an input buffer would
vclk clk_src 0 sin({vdd/2} {vdd/2} 50meg)
rclk clk_src clk_a 100
vrst rst_src 0 pwl(0 0 {rst_at} 0 {rst_at+1n} {vdd} {seg_dect} {vdd} {seg_dect+1n} 0
+ {seg_dect+rst_at} 0 {seg_dect+rst_at+1n} {vdd} {seg_bt} {vdd} {seg_bt+1n} 0
+ {seg_bt+rst_at} 0 {seg_bt+rst_at+1n} {vdd})
rrst rst_src rst_a 1k
crst rst_a 0 20f
vstart start_src 0 pwl(0 0 {start_first} 0 {start_first+1n} {vdd} {start_first+1u} {vdd} {start_first+1u+1n} 0
+ {seg_dect+start_step} 0 {seg_dect+start_step+1n} {vdd} {seg_dect+start_step+1u} {vdd} {seg_dect+start_step+1u+1n} 0
+ {seg_bt+start_step} 0 {seg_bt+start_step+1n} {vdd} {seg_bt+start_step+1u} {vdd} {seg_bt+start_step+1u+1n} 0)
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

.csparam search_first=0
* the figures are taken against the cutoff found, so 1% of the setting is close enough
.csparam search_tolerance=0.01
.control
set num_threads=1
.endc
.include benches/search.inc
.control
compose sample values $&seg_dect $&seg_bt $&stop
let sample = sample - 20n
let k = 0
foreach name bt dect wcdma
  let vsetting = const.found[k]
  alterparam vctrl_{$name} = $&vsetting
  echo "vctrl_{$name}_v = $&vsetting"
  let k = k + 1
end
let cutoff = const.cutoffs

* one transient for all three channels, counter switched in
alterparam cosim=1
reset
save v(vdd) v(done_a) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
* looser tolerance for the transient only, to bound its run time
option reltol=1e-3
tran 5n $&stop
let half = v(vdd)[0] / 2
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half) + 256 * (v(code8) gt half) + 512 * (v(code9) gt half) + 1024 * (v(code10) gt half)

* code at the end of each segment, against the cutoff found above
let k = 0
foreach name wcdma dect bt
  let at = const.sample[k]
  let fc = const.cutoff[2 - k]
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
