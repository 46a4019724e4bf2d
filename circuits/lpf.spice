* tunable fifth-order chebyshev current-mode low-pass filter, top level
.subckt lpf vdd vss inp inn outp outn vctrl iref test_en osc_out

* node weights in fingers of five, an even count a node for mirrored rows: 4, 6, 6, 6, 6 scales the
* equal-swing set 3, 5, 4, 4, 4 at 500 khz on the 2.5 mhz setting by 1.2 to 1.5 within 1 mw at tt
* integrating capacitors from g_eff = 45 us per unit branch at the 2.5 mhz setting (tt), scaled with
* each node's weight, less each node's parasitics per side at tt (a1 0.9 pf with the source,
* others 0.39 to 0.47 pf), each with a lead resistor of 0.6 ns against its capacitor (rppd, 2u wide)
xbias vdd vss iref vctrl vref vcas vbb vbp vbpc vbpc_aux bias
xsw vdd vss test_en vcas vbp vcas_t vbp_t vcas_n vbp_n testsw

* ladder
* int1 carries a common-mode load like int5, because with a1 held by its diode alone the ladder's
* common-mode null leaves the opened input common-mode loop unstable and the operating point ill-conditioned
xint1 vdd vss inp inn a2n a2p vbp vbpc vcas vbb vcas_t vbp_t vcas vbp integ_term fingers=4 cmfingers=2 cw=37.1u cl=37.1u rl=1.99u
xint2 vdd vss a2p a2n inp inn a3n a3p vbp vbpc vcas vbb integ_l fingers=6 cw=34.4u cl=34.4u rl=2.35u
xint3 vdd vss a3p a3n a2p a2n a4n a4p vbp vbpc vcas vbb vcas_n vbp_n integ_c3
xint4 vdd vss a4p a4n a3p a3n a5n a5p vbp vbpc vcas vbb integ_l fingers=6 cw=34.1u cl=34.1u rl=2.41u
xint5 vdd vss a5p a5n a4p a4n vbp vbpc vcas vbb vss vdd vcas vbp integ_term fingers=6 cmfingers=2 cw=48.8u cl=48.8u rl=1.03u
xout vdd vss a5p a5n outp outn vbp vbpc vcas vbb out_stage fingers=6

* input common mode, test oscillator
xcmfb vdd vss inp inn vref vbp vbpc_aux cmfb_in
xneg vdd vss inp inn test_en vbp vbpc vref negres
xcomp vdd vss a2p a2n test_en osc_out vref osc_comp

* estimated wire loads between blocks
xw2p a2p vss cparasitic c=40f
xw2n a2n vss cparasitic c=40f
xw3p a3p vss cparasitic c=40f
xw3n a3n vss cparasitic c=40f
xw4p a4p vss cparasitic c=40f
xw4n a4n vss cparasitic c=40f
xw5p a5p vss cparasitic c=40f
xw5n a5n vss cparasitic c=40f
xw1p inp vss cparasitic c=40f
xw1n inn vss cparasitic c=40f
.ends lpf
