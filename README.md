# novlpf

novlpf is a tunable fifth-order Chebyshev current-mode low-pass filter, built as hard IP for the baseband of a multi-standard direct-conversion receiver on IHP SG13G2 (sg13_lv devices, 1.2 V). One control voltage, vctrl, moves its cutoff across the Bluetooth, DECT and WCDMA channel cutoffs of 0.51, 0.87 and 2.5 MHz. The ladder is a signal-flow-graph simulation of a doubly terminated 1 dB Chebyshev LC ladder (element values 2.2072, 1.1279, 3.1025, 1.1279, 2.2072), realised by five fully balanced linear-cascode integrators whose triode devices set the transconductance through their drain-source voltage. The bias block locks that transconductance to a reference current over a gate step proportional to vctrl, so the cutoff falls as vctrl rises and depends on the process corner only through the MIM capacitors. A test mode closes the first two integrators into an oscillator at 0.634 times the cutoff, and a SystemVerilog counter turns its period into an 11-bit code.

```
  inp/inn --> a1 --g--> a2 --g--> a3 --g--> a4 --g--> a5 --2g--> outp/outn
              ^ |<--g-- ^ |<--g-- ^ |<--g-- ^ |<--g--  |
      cmfb_in-+ int1     int2      int3      int4     int5 + cm load, out_stage
              C1        L2        C3        L4        C5
  vctrl, iref --> bias --> vref, vcas, vbb, vbp, vbpc to every integrator
  test_en --> testsw, negres, osc_comp --> osc_out --> fc_counter --> code[10:0], done
```

## Results

The figures below come from the sign-off run of revision f4286b0 (`signoff run` on both configurations in the work tree, 2026-12-24), with the model rows from `signoff sim signoff/lpf.toml model` on 2a21e61. The test-mode rows (osc, osc_bt, testcode and counter benches) and the start-up row come from the clean-clone sign-off run of revision 605fa5b (`bash .ci/run`, 2026-12-25), since its comparator and negres move them. The corners are tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C) with the matching MIM and resistor corners. The filter benches simulate int3 as its extracted layout (six fingers, 6.4u/2u PMOS cascodes) and the other blocks as schematics with estimated wire loads. Rows without a name in the specification are the project's own, in signoff/lpf.toml. The datasheet (doc/datasheet.rst) has the plots and the figures of each view.

| row | limit | tt | worst over corners | met |
|---|---|---|---|---|
| fc_min_tt, fc_min, lowest cutoff (vctrl = 1.0 V) | at most 0.5 MHz | 0.347 MHz | 0.410 MHz (ff_cold) | yes |
| fc_max_tt, fc_max, highest cutoff (vctrl = 0.1 V) | at least 2.5 MHz | 3.62 MHz | 3.17 MHz (ss_hot) | yes |
| fc_max_3mhz (stretch) | at least 3.0 MHz | 3.62 MHz | | yes |
| ripple_bt, ripple_dect, ripple_wcdma | at most 1.5 dB | 0.79, 0.91, 0.92 dB | 1.17 dB (wcdma, ss_hot) | yes |
| att_bt, att_dect, att_wcdma, at 2 fc | at least 40 dB | 45.3, 45.9, 46.3 dB | 45.2 dB (bt, ss_hot) | yes |
| ripple and attenuation under mismatch (eight seeds, tt) | as above | | 1.03 dB, 45.3 dB | yes |
| DC current gain at the 0.51, 0.87 and 2.5 MHz settings (no row) | | -1.22, -0.75, -0.28 dB | -1.33, -0.85, -0.58 dB (ss_hot) | |
| integ_gain_lo, int3 alone at the lowest cutoff (extracted) | at least 36 dB | 50.8 dB | 46.3 dB (ss_hot) | yes |
| integ_gain_hi, int3 alone at the highest cutoff (extracted) | at least 36 dB | 61.7 dB | 61.5 dB (ss_cold) | yes |
| gain_wcdma, int3 alone at the 2.5 MHz setting | at least 36 dB | 60.0 dB | 44.6 dB (ss_hot) | yes |
| loaded_lo, loaded_hi, loaded_wcdma, int3 loaded as the ladder loads a3 | at least 36 dB | 45.1, 55.7, 54.1 dB | 40.4 dB (lo, ss_hot), 38.6 dB (wcdma, ss_hot) | yes |
| osc_mc, test oscillation against 0.634 fc at 2.5 MHz, eight seeds | +-5% | | -0.67% (seed 4) | yes |
| osc_bt_mc, the same at 0.51 MHz, eight seeds | +-5% | | -2.54% (seed 3) | yes |
| osc_bt_mc_corners, the same at ss_hot and ff_cold, eight seeds each | +-5% | | -6.04% (ff_cold, seed 6), -5.88% (seed 1), seed 4 outside the control range | no |
| osc_open, the 2.5 MHz oscillation with the source open | +-5% | -0.26% | -2.39% (ss_hot) | yes |
| dr_wcdma, 2.5 MHz | at least 60 dB | 53.3 dB | 50.2 dB (ss_hot) | no |
| power_wcdma, 2.5 MHz, tt | at most 1 mW | 0.914 mW | | yes |
| bias_pm_lo, bias_pm_hi | at least 45 deg | 128.6, 89.8 deg | 47.1 deg (hi, ss_cold) | yes |
| bias_gain_lo, bias_gain_hi, bias_gain_wcdma, bias loop DC gain | at least 34 dB | 43.4, 54.4, 46.0 dB | 36.4 dB (lo, ss_hot) | yes |
| step_pm_lo, step_pm_hi, step converter margin | at least 45 deg | 85.7, 69.5 deg | 58.9 deg (hi, ss_cold) | yes |
| cmfb_pm_lo, cmfb_pm_hi | at least 45 deg | 114.6, 60.3 deg | 54.3 deg (hi, ff_cold) | yes |
| model_bt, model_dect, model_wcdma, model cutoff against the transistors' | +-3% | -0.91, -0.92, -0.17% | +1.56% (wcdma, ss_hot) | yes |
| counter_bench, counter codes around the model within one count | no failure | 0 failures | | yes |
| counter_reset, unknown outputs after reset | none | 0 | | yes |
| flow_setup_slow, flow_setup_fast, flow_hold_slow, flow_hold_fast | at least 0 ns | 1.72, 1.89, 0.224, 0.121 ns | | yes |
| flow_violations, DRC and antenna after routing | none | 0 | | yes |
| code_bt, code_dect, code_wcdma, test code against AC cutoff | +-5% | -0.99, -0.82, -0.07% | -1.79% (bt, ff_cold), -1.84% (dect, ff_cold), -2.00% (wcdma, ss_hot) | yes |
| startup, settling counted from the end of the last 10 us supply or iref ramp until a2 to a5 are within 10 mV of vref and a1, vcas, vbp and the step converter's output within 10 mV of their operating point (four cases) | at most 20 us | 6.53 us | 12.1 us (ss_hot, vctrl = 0.1 V) | yes |

Rows that are not met, and parts not built yet, are listed in signoff/pending with their reasons. The design notes are in doc/notes: the gain stack, the bias and tuning map, the ladder, the loops and start-up, the dynamic range with its four recorded attempts, the test-mode blocks, the counter, the operating point and the int3 layout.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |
| inp, inn | current in | differential input current into node a1; common mode held at vref, -2 to +2 uA per side from the source |
| outp, outn | current out | differential output current into a virtual ground at 0.45 to 0.70 V; DC current gain -1.2, -0.75 and -0.28 dB at the 0.51, 0.87 and 2.5 MHz settings at tt (channels bench, run of f4286b0) |
| vctrl | analog in | tuning voltage, 0.1 to 1.0 V; the cutoff falls as vctrl rises |
| iref | current in | 5 uA reference current into the pin |
| test_en | digital in | 1 selects the test oscillator, which starts at the end of a preset of about 3 us at the 0.51 MHz setting and 1.2 us at 2.5 MHz (tt); raise it again before each code, after power-up and after each change of vctrl as well, because the preset takes up the offset on a1 of that moment and the held gates then drift with the off switches' junction leakage (at the hot corners negres stops sustaining the oscillation within tens of milliseconds) |
| osc_out | digital out | squared test oscillation, low when test_en is 0 |

The counter (rtl/fc_counter.sv) has its own ports:

| port | direction | description |
|---|---|---|
| clk | in | 50 MHz counter clock |
| rst_n | in | asynchronous reset, active low |
| start | in | synchronous to clk; a rising edge starts a measurement and clears done on the next clock; ignored during a measurement; after a change of vctrl it must come at least 22 us later, while the bias settles (21.2 us at ss_hot after the step from the 0.87 to the 2.5 MHz setting, run at ss_hot only, and at most 10.2 us after a step down between settings at the four corners; settle bench, revision 5421bc3), because the five ignored edges cover only the start of the oscillation |
| osc_in | in | osc_out of the filter |
| code[10:0] | out | clk cycles over eight oscillation periods after five ignored edges, saturating at 2047; held until the next result |
| done | out | valid flag, held until the next start; a timeout of 4096 cycles gives done with 2047 |

The cutoff is predicted as fc = 630.9 MHz / code.

## Using it

The tools are ngspice 45 with the kit's OSDI models, OpenVAF, Icarus Verilog 13, Tcl 8.6, Magic 8.3 with the kit's Magic set-up, KLayout 0.30, xschem, OpenROAD-flow-scripts with OpenROAD and Yosys, gnuplot for the datasheet's plots, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff` is needed to run the benches against the specification; its last line is the verdict, and only SIGNOFF PASS is signed off. `PDK_ROOT` must point at the kit (default /opt/pdk).

The typical-corner response at the three channel settings, with the cutoffs and the control voltages found:

    make response

The layout of the int3 core, from its script into build/layout/, and its picture in doc/:

    make layout
    make layout-png

The counter through the kit's stock OpenROAD flow into build/flow/, with its slack at the slow and fast corners, and the xschem testbench of the filter netlisted and compared with the plain deck:

    make flow
    make schematic

The Verilog-A model of the filter, compiled by OpenVAF into build/model/, its long records at the 2.5 MHz setting (THD over 200 periods of 500 kHz, a two-tone test, the test oscillation), and the counter's reset test and bench around the model:

    make model
    make model-thd model-two-tone model-oscillation
    make counter-benches

The datasheet's plots, from the spec folder of a sign-off run:

    tclsh doc/plots.tcl build/signoff/lpf/spec

The tests (unit tests of the measurement scripts, of the nodeset generator and of the counter, the layout and the benches' nodesets, then `signoff run` on every configuration in signoff/, a read of signoff's own table of the filter's rows, and the filter's planted faults on patched copies with `make faults`):

    make test

`bash .ci/run` installs the Debian packages it uses and runs the same test command, then prints the pending list.

Some benches stay outside the sign-off run, in benches/outside.toml, which adds them and three crossing corners to the sign-off configuration. `make osc-amplitude` runs the oscillation frequency against its amplitude at tt with the negres tail swept, and `make settle` prints the period of every osc_out edge after test_en rises at four corners, from which the counter's number of ignored edges is chosen. `make recovery` runs the bad inputs (vctrl at 0 V and at vdd, ten times the full-scale input, and test_en raised, each for 20 us) and prints the time the output takes to return to its undisturbed response. `make crossings` runs the tune, channels, integ, startup, loops and osc benches at the crossings ff_hot_lv (ff, 1.08 V, 85 C), ss_hot_pb (ss with best-case passives) and ff_cold_pw (ff with worst-case passives). `make headroom` prints VDS over VDSAT of every device of int3's unit branch at the three settings, with the node pair at vref and at the offset that 1.08 V admits, on the schematic core. Their results are in the notes.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: integ_term, integ_l, integ_c3, out_stage, bias, testsw, cmfb_in, negres, osc_comp, and the top level lpf |
| benches/ | ngspice decks, one a figure group (tune, channels, integ, osc, osc_bt, testcode, dr, power), their shared ports and fixture, the control-voltage search, the operating-point set-up with its kept nodesets and their generator (nodesets.tcl), the sweeps outside the sign-off run (osc_amplitude, settle), the model bench with its fit and long records, the counter and reset benches, and the Tcl measurement scripts |
| layout/ | the Magic script that draws the int3 core (integ_c3 with its capacitor and lead resistor), and the KLayout Python step that adds the resistor's EXTBlock |
| model/ | the Verilog-A model of the filter and its test oscillator |
| rtl/ | the counter, its co-simulation wrapper, the self-checking module of the counter bench and the reset test, with their build rules |
| flow/ | the counter's stock-flow script, its configuration, constraints and report reader |
| xschem/ | the filter's symbol, whose netlist includes circuits/lpf.spice, its testbench schematic and the check against the plain deck |
| signoff/ | the sign-off configurations (the filter, and the drawn int3 core alone), the copies of the locked limits, and the pending list |
| tests/ | unit tests of the measurement scripts, of the nodeset generator, of the model, flow and xschem checks and of the counter, the planted faults, and the two stand-ins for signoff's spec and faults checks (spec_table.tcl, faults/check.tcl) while those stop on the locked out_of_reach records |
| doc/ | the datasheet with its plots and their script, the design review table, the design-failure notes, and the layout picture with its script |
