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
     - 1 selects the test oscillator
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
     - a rising edge, synchronous to clk, starts a measurement and clears done on the next clock; ignored during a measurement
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

The extracted column and the worst corner come from the clean-clone sign-off run of revision 218f05a (2026-12-24, 25 minutes), which gave the figures of the run of 507457d to the digits shown except the start-up settling, in which every filter bench simulates int3 extracted and the other blocks as schematics with estimated wire loads. The schematic column comes from `signoff sim signoff/lpf.toml BENCH --corner tt --samples 0 --schematic` on the same revision (2026-12-24), with int3 as its schematic too. The model column comes from the model bench (the note on the model), which compares the Verilog-A model with the transistor ladder at each corner.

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
     - 0.357 MHz
     - 0.349 MHz
     - 0.412 MHz (ff_cold)
   * - highest cutoff (vctrl = 0.1 V)
     - at least 2.5 MHz
     -
     - 3.76 MHz
     - 3.73 MHz
     - 3.20 MHz (ss_hot)
   * - ripple, 0.51 / 0.87 / 2.5 MHz
     - at most 1.5 dB
     -
     - 0.78 / 0.83 / 0.98 dB
     - 0.78 / 0.94 / 1.10 dB
     - 1.23 dB (2.5 MHz, ff_cold); 1.24 dB under mismatch
   * - attenuation at 2 fc, 0.51 / 0.87 / 2.5 MHz
     - at least 40 dB
     -
     - 44.9 / 45.6 / 46.2 dB
     - 44.9 / 45.7 / 46.5 dB
     - 44.7 dB (0.51 MHz, ss_hot); 44.3 dB under mismatch
   * - int3 DC gain, lowest / highest cutoff
     - at least 36 dB
     -
     - 47.3 / 58.0 dB
     - 47.3 / 58.0 dB
     - 42.6 / 49.7 dB (ss_hot)
   * - test code error, 0.51 / 0.87 / 2.5 MHz
     - +-5%
     -
     - -3.3 / -2.3 / -1.2%
     - -2.4 / -1.5 / -0.3%
     - -4.6 / -3.2 / -2.1% (ff_cold)
   * - test oscillation over 0.634 fc, 2.5 MHz, 500 kohm / open
     - +-5%
     -
     - -0.89 / -0.98%
     - -0.51 / -0.60%
     - -1.79 / -1.81% (ff_cold); -1.03% under mismatch
   * - dynamic range, 2.5 MHz
     - at least 60 dB
     -
     - 52.5 dB
     - 52.5 dB
     - 50.9 dB (ss_hot), not met
   * - power, 2.5 MHz
     - at most 1 mW
     -
     - 0.72 mW
     - 0.73 mW
     -
   * - bias loop phase margin, vctrl 0.1 / 1.0 V
     - at least 45 deg
     -
     - 107 / 134 deg
     - 107 / 134 deg
     - 66 deg (1.0 V, ss_cold)
   * - input common-mode loop phase margin, vctrl 0.1 / 1.0 V
     - at least 45 deg
     -
     - 107 / 58 deg
     - 109 / 58 deg
     - 51.6 deg (1.0 V, ff_cold)
   * - settling after a 10 us supply ramp
     - at most 20 us
     -
     - 9.9 us
     - 9.9 us
     - 15.4 us (ss_hot)
   * - model cutoff against the transistors', 0.51 / 0.87 / 2.5 MHz
     - +-3%
     - +0.73 / +0.69 / +1.12%
     -
     -
     - +1.68% (2.5 MHz, ss_hot)
   * - full scale at 1% THD of a 500 kHz input, output rms, 2.5 MHz setting
     -
     - 6.0 uA
     - 10.0 uA
     - 10.1 uA
     - 7.8 uA (ff_cold)
   * - test oscillation over 0.634 fc, 2.5 MHz, 500 kohm
     - +-5%
     - -2.46%
     -
     - -0.51%
     -

The model column comes from the model bench at tt and at the four corners (`signoff sim signoff/lpf.toml model --corner CORNER --samples 0`, 2026-12-24) and from the model's long records (`make model-thd model-oscillation`, 2026-12-24), with the parameters that the bench fitted at the 2.5 MHz setting at tt. The model is fitted on the small-signal response, so its range limit is not a fit of the transistors' third-order term and its THD is worse than theirs, and its negative-conductance parameters are design values that were not fitted. An empty cell was not simulated in that view. The dynamic range stays short of its limit after three recorded attempts (the note on the dynamic range). With int3 as its schematic the integ bench gives 42.6 and 49.7 dB at ss_hot (`signoff sim signoff/lpf.toml integ --corner ss_hot --samples 0 --schematic`, 2026-12-24), the same as the extracted core to 0.01 dB.

Response and tuning
-------------------

The response at the three channel settings, tt, 2 uA of common-mode current into each input and the load at 0.45 V (channels bench, clean-clone sign-off run of 507457d):

.. image:: response.png

The cutoff against vctrl at every corner (tune bench, `signoff sim signoff/lpf.toml tune --corner CORNER --samples 0` on ea5f6b8, 2026-12-24). The dashed lines mark the three channel cutoffs.

.. image:: tuning.png

Noise and linearity
-------------------

The output noise current density at the 2.5 MHz setting, tt, with the share of each device class in the noise integrated from 10 kHz to the cutoff (dr bench, clean-clone sign-off run of 507457d). ngspice's devices are silent in transient, so the noise is from .noise alone.

.. image:: noise.png

The THD of a 500 kHz input against its amplitude at the 2.5 MHz setting, every corner (dr bench, same run). The full scale is taken at 1% THD.

.. image:: thd.png

The plots are drawn by doc/plots.tcl with gnuplot from the benches' own output (`tclsh doc/plots.tcl RUNS`, RUNS the spec folder of a sign-off run).
