novlpf: tunable fifth-order Chebyshev current-mode low-pass filter
====================================================================

novlpf is a fully balanced, fifth-order current-mode low-pass filter for the baseband of a multi-standard direct-conversion receiver on IHP SG13G2, built from sg13_lv devices on one 1.2 V supply. A single control voltage, vctrl, moves its 3 dB cutoff from below 0.5 MHz to above 2.5 MHz, which covers the Bluetooth, DECT and WCDMA channel cutoffs of 0.51, 0.87 and 2.5 MHz at every corner.

The ladder is a signal-flow-graph simulation of a doubly terminated 1 dB Chebyshev LC ladder (element values 2.2072, 1.1279, 3.1025, 1.1279, 2.2072). Five linear-cascode integrators realise it. In each branch an NMOS device in triode sets the transconductance through its drain-source voltage, which the bias block holds at a map of vctrl, so the cutoff falls as vctrl rises. The bias block locks that transconductance to the reference current, so the cutoff depends on the process corner mainly through the MIM capacitors. A test mode closes the first two integrators into an oscillator at 0.634 times the cutoff, and the fc_counter logic turns its period into an 11-bit code from which the cutoff is predicted.

Block diagram
-------------

::

     inp/inn --> a1 --g--> a2 --g--> a3 --g--> a4 --g--> a5 --2g--> outp/outn
                 ^ |<--g-- ^ |<--g-- ^ |<--g-- ^ |<--g--  |
         cmfb_in-+ int1     int2      int3      int4     int5 + cm load, out_stage
                 C1        L2        C3        L4        C5
     vctrl, iref --> bias --> vref, vcas, vbb, vbp, vbpc to every integrator
     test_en --> testsw, negres, osc_comp --> osc_out --> fc_counter --> code[10:0], done

Each block is one subcircuit in circuits/. int3, the largest integrator with its MIM capacitor, is drawn by layout/integ_c3.tcl, extracted and simulated extracted in every filter bench.

.. image:: integ_c3_layout.png
   :width: 60%

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.2 V and ground
   * - inp, inn
     - current in
     - differential input current into node a1, common mode held at vref
   * - outp, outn
     - current out
     - differential output current into a virtual ground; DC current gain -1.2, -0.75 and -0.28 dB at the 0.51, 0.87 and 2.5 MHz settings at tt (channels bench, sign-off run of f4286b0)
   * - vctrl
     - analog in
     - tuning voltage, 0.1 to 1.0 V; the cutoff falls as vctrl rises
   * - iref
     - current in
     - 5 uA reference current into the pin
   * - test_en
     - digital in
     - 1 selects the test oscillator, which starts at the end of a preset of about 3 us at the 0.51 MHz setting and 1.2 us at 2.5 MHz (tt); raise it again before each code, after power-up and after each change of vctrl as well, because the preset takes up the offset on a1 of that moment and the held gates then drift with the off switches' junction leakage (at the hot corners negres stops sustaining the oscillation within tens of milliseconds)
   * - osc_out
     - digital out
     - squared test oscillation, low when test_en is 0

.. list-table:: fc_counter (rtl/fc_counter.sv)
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - in
     - 50 MHz counter clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - a rising edge, synchronous to clk, starts a measurement and clears done on the next clock; ignored during a measurement; after a change of vctrl it must come at least 22 us later, while the bias settles (21.2 us at ss_hot after the step from the 0.87 to the 2.5 MHz setting, run at ss_hot only, and at most 10.2 us after a step down between settings at the four corners; settle bench, revision 5421bc3), because the five ignored edges cover only the start of the oscillation
   * - osc_in
     - in
     - osc_out of the filter, synchronised inside
   * - code[10:0]
     - out
     - clk cycles over eight oscillation periods after five ignored edges, saturating at 2047, held until the next result
   * - done
     - out
     - valid flag, held until the next start; a timeout of 4096 cycles gives done with 2047

The cutoff is predicted as fc = 630.9 MHz / code.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - control voltage
     - 0.1 to 1.0 V
   * - reference current
     - 5 uA
   * - source
     - 500 kohm and 0.5 pF a side, -2 to +2 uA of common-mode current a side
   * - load
     - virtual ground at 0.45 to 0.70 V
   * - counter clock
     - 50 MHz

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), each with the matching MIM and resistor corners, and eight mismatch seeds at tt.

Results
-------

The extracted columns come from the sign-off run of revision f4286b0 (`signoff run` on both configurations in the work tree, 2026-12-24), in which every filter bench simulates int3 extracted at six fingers and the other blocks as schematics with estimated wire loads. The schematic column comes from `signoff sim signoff/lpf.toml BENCH --corner tt --samples 0 --schematic` on revision 2a21e61, whose circuit is the same, with int3 as its schematic too. The model column comes from the model bench at tt on 2a21e61 (`signoff sim signoff/lpf.toml model --corner tt --samples 0`), which compares the Verilog-A model with the transistor ladder, and its worst corner from the same bench at the four corners. The test-oscillation rows come from the osc and osc_bt benches in the clean-clone sign-off run of revision 605fa5b (`bash .ci/run`, 2026-12-25, int3 extracted), whose schematic column was not run on that circuit. An empty cell was not simulated in that view.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - figure
     - limit
     - model, tt
     - schematic, tt
     - extracted, tt
     - extracted, worst corner
   * - lowest cutoff (vctrl = 1.0 V)
     - at most 0.5 MHz
     -
     - 0.355 MHz
     - 0.347 MHz
     - 0.410 MHz (ff_cold)
   * - highest cutoff (vctrl = 0.1 V)
     - at least 2.5 MHz
     -
     - 3.64 MHz
     - 3.62 MHz
     - 3.17 MHz (ss_hot)
   * - ripple, 0.51 / 0.87 / 2.5 MHz
     - at most 1.5 dB
     -
     - 0.81 / 0.90 / 1.15 dB
     - 0.79 / 0.91 / 0.92 dB
     - 1.17 dB (2.5 MHz, ss_hot); 1.03 dB under mismatch
   * - attenuation at 2 fc, 0.51 / 0.87 / 2.5 MHz
     - at least 40 dB
     -
     - 45.3 / 45.8 / 46.0 dB
     - 45.3 / 45.9 / 46.3 dB
     - 45.2 dB (0.51 MHz, ss_hot); 45.3 dB under mismatch
   * - DC current gain, 0.51 / 0.87 / 2.5 MHz
     -
     -
     - -1.24 / -0.76 / -0.28 dB
     - -1.22 / -0.75 / -0.28 dB
     - -1.33 / -0.85 / -0.58 dB (ss_hot)
   * - int3 alone, DC gain, lowest / highest cutoff / 2.5 MHz
     - at least 36 dB
     -
     - 50.7 / 61.7 / 60.0 dB
     - 50.8 / 61.7 / 60.0 dB
     - 46.3 dB (lowest, ss_hot), 44.6 dB (2.5 MHz, ss_hot)
   * - int3 loaded as in the ladder, lowest / highest cutoff / 2.5 MHz
     - at least 36 dB
     -
     - 45.1 / 55.7 / 54.1 dB
     - 45.1 / 55.7 / 54.1 dB
     - 40.4 dB (lowest, ss_hot), 38.6 dB (2.5 MHz, ss_hot)
   * - test oscillation over 0.634 fc, 2.5 MHz, 500 kohm / open
     - +-5%
     -
     -
     - -0.18 / -0.26%
     - -2.39% open (ss_hot); -0.67% under mismatch
   * - a2 amplitude of the test oscillation, 2.5 MHz, 500 kohm / open
     -
     -
     -
     - 117 / 135 mV
     -
   * - test oscillation over 0.634 fc, 0.51 MHz, 500 kohm, eight seeds
     - +-5%
     -
     -
     - -0.75 to -2.54%
     - -0.59 to -1.89% (ss_hot); -1.90 to -6.04% on seven seeds (ff_cold), not met
   * - dynamic range, 2.5 MHz
     - at least 60 dB
     -
     - 53.3 dB
     - 53.3 dB
     - 50.2 dB (ss_hot), not met
   * - full scale at 1% THD, output rms, 2.5 MHz
     -
     -
     - 12.6 uA
     - 12.9 uA
     -
   * - power, 2.5 MHz
     - at most 1 mW
     -
     - 0.908 mW
     - 0.914 mW
     -
   * - bias loop phase margin, vctrl 0.1 / 1.0 V
     - at least 45 deg
     -
     - 128.5 / 89.9 deg
     - 128.6 / 89.8 deg
     - 47.1 deg (1.0 V, ss_cold)
   * - bias loop DC gain, vctrl 0.1 V / 2.5 MHz / 1.0 V
     - at least 34 dB
     -
     - 43.4 / 46.0 / 54.4 dB
     - 43.4 / 46.0 / 54.4 dB
     - 36.4 dB (0.1 V, ss_hot)
   * - step converter phase margin, vctrl 0.1 / 1.0 V
     - at least 45 deg
     -
     - 85.7 / 69.5 deg
     - 85.7 / 69.5 deg
     - 58.9 deg (1.0 V, ss_cold)
   * - input common-mode loop phase margin, vctrl 0.1 / 1.0 V
     - at least 45 deg
     -
     - 112.3 / 60.3 deg
     - 114.6 / 60.3 deg
     - 54.3 deg (1.0 V, ff_cold)
   * - model cutoff against the transistors', 0.51 / 0.87 / 2.5 MHz
     - +-3%
     - -0.91 / -0.92 / -0.17%
     -
     -
     - +1.56% (2.5 MHz, ss_hot)

The schematic core carries the 4 um lead resistor that was set on the extracted core, so its ripple at the 2.5 MHz setting is higher than the extracted one's (the note on the int3 layout). The model's long records (`make model-thd model-two-tone model-oscillation`) were not run again on this revision. The dynamic range stays short of its limit after four recorded attempts (the note on the dynamic range). The crossings are in the note on bad inputs and crossings.

Response and tuning
-------------------

The response at the three channel settings, tt, 2 uA of common-mode current into each input and the load at 0.45 V (channels bench, sign-off run of f4286b0):

.. image:: response.png

The cutoff against vctrl at every corner (tune bench, sign-off run of f4286b0, 2026-12-24). The dashed lines mark the three channel cutoffs.

.. image:: tuning.png

Noise and linearity
-------------------

The output noise current density at the 2.5 MHz setting, tt, with the share of each device class in the noise integrated from 10 kHz to the cutoff (dr bench, sign-off run of f4286b0). ngspice's devices are silent in transient, so the noise is from .noise alone.

.. image:: noise.png

The THD of a 500 kHz input against its amplitude at the 2.5 MHz setting, every corner (dr bench, same run). The full scale is taken at 1% THD.

.. image:: thd.png

The plots are drawn by doc/plots.tcl with gnuplot from the benches' own output (`tclsh doc/plots.tcl RUNS`, RUNS the spec folder of a sign-off run).
