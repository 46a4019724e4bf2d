.subckt negres vdd vss a1p a1n test_en vbp vbpc vref tail_length=200u

* enables
xm1 enable_n test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, near minimum
xm2 enable_n test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic, twice the nmos
xm3 enable enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, near minimum
xm4 enable enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic, twice the nmos

* delayed enable for the a1n tracking feed and end of the gate preset
* the late feed steps the differential mode, which a transient would otherwise leave at rest
* only the small tracking part is delayed, so the first excursion stays below the final amplitude
* the ramp is charged by a copy of the tracking tail, so the preset lasts about 3 us at the
* 0.51 mhz setting and 1.2 us at 2.5 mhz (tt), as long as a1 takes to settle
xm58 ramp_supply enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches m18
xm59 ramp_cascode vbp ramp_supply vdd sg13_lv_pmos w=3.2u l=3u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ matches m16
xm60 ramp vbpc ramp_cascode vdd sg13_lv_pmos w=8.5u l=2u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ matches m17
xc1 ramp vss cap_cmim w=48u l=48u $ about 3.5 pf
xm5 ramp enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the ramp at once when disabled
xm6 late_n ramp vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to limit crowbar current on the slow ramp
xm7 late_n ramp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long to limit crowbar current on the slow ramp

* cross-coupled pair on held gates
* mismatch leaves up to about 70 mv across a1 in test mode at the 0.51 mhz setting, which stalls a
* pair this narrow, so its gates take a1 through capacitors that keep a1's differential of the end of the preset
xm8 a1p hold_n common vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ deep weak inversion for a narrow tanh
xm9 a1n hold_p common vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches m8
xc2 hold_n a1n cap_cmim w=26u l=26u $ about 1 pf, 50 times the gate side, bottom plate on a1 in both modes
xc3 hold_p a1p cap_cmim w=26u l=26u $ matches c2

* gates follow a1 while test_en is low
xm46 hold_n enable_n a1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ shorts c2, small for its junction on the held node
xm47 hold_n enable a1n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel with m46
xm48 hold_p enable_n a1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches m46
xm49 hold_p enable a1p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches m47

* gates shorted together from test_en to the end of the ramp
* the preset logic is long for a slow release, since sharp edges there stopped transients at
* reltol 1e-3 with "timestep too small" on some mismatch samples
xm50 hold_n preset hold_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ well on at 1.08 v and -40 c
xm51 hold_n preset_n hold_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parallel with m50
xm52 preset_n enable preset_stack vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, long for a slow release of the preset
xm53 preset_stack late_n vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, long for a slow release of the preset
xm54 preset_n enable vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, long as m52
xm55 preset_n late_n vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, long as m52
xm56 preset preset_n vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long as m52
xm57 preset preset_n vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long as m52, twice the nmos

* damping across a1 while the gates are preset, switched at its midpoint
* with the pair and the linear loss both idle, the loop would ring through the preset
xr2 a1p mid_p vss rppd w=0.5u l=86u $ about 44 kohm, as the linear loss
xr3 a1n mid_n vss rppd w=0.5u l=86u $ matches r2
xm33 mid_p preset mid_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ midpoint has no swing, wide for low ron at 1.08 v
xm34 mid_p preset_n mid_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ parallel with m33

* linear loss across a1, a degenerated pair on the held gates
* the pair saturates like a tanh, so a fixed share of linear loss sets the amplitude by ratio and keeps it small when the source is open
* held like the pair, because a resistor across a1 turns a1's offset into dc current that pushes a2 off zero
xm61 a1p hold_p loss_p vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, 2 / gm about a third of the loss
xm62 a1n hold_n loss_n vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches m61
xr6 loss_p loss_n vss rppd w=0.5u l=160u $ about 83 kohm, 128 kohm with 2 / gm, which follows rppd with the ptat current
xm63 loss_p loss_ref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the replica current, three times the signal peak
xm64 loss_n loss_ref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m63
xm65 loss_ref loss_ref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m63
xm66 loss_ref enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ park, off in test mode
xm67 loss_ref feed_ref feed_supply vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m42
xm68 loss_ref feed_ref feed_supply vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m42

* feeds of the linear loss
* on the fixed feeds' switched supplies, because switches of their own left three more floating
* nodes in normal mode, and the integ bench's fixture then found no operating point at ss_cold
xm70 a1p feed_ref feed_fixed_p vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m42
xm71 a1p feed_ref feed_fixed_p vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m42
xm73 a1n feed_ref feed_fixed_n vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m42
xm74 a1n feed_ref feed_fixed_n vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m42

* start-up current from iref
xm12 fixed_ref vref fixed_ref_switch vss sg13_lv_nmos w=0.6u l=8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ about 0.3 iref
xm13 fixed_ref_switch enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, drop well under 1 mv
xm14 fixed_ref fixed_ref fixed_supply vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for matching
xm15 fixed_supply enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, drop well under 1 mv
xm45 ptat_gate fixed_ref fixed_supply vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a quarter of m14
* mirror gates are parked when disabled, because floating gates stall the operating point at cold corners
xm35 fixed_ref enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ park, off in test mode

* ptat tail
* one unit against sixteen over an rppd resistor, closed by the pmos mirror into a beta multiplier,
* holds vt ln(16) and a little more across the resistor, so the pair's gm follows 1 / rppd as the
* linear loss does. the iref share only starts the loop and adds a quarter to a third to the unit's current
xm37 ptat_gate ptat_gate vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one unit
xm38 ptat_gate enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ park, off in test mode
xm11 common ptat_gate tail_source vss sg13_lv_nmos w=128u l=1u ng=16 as=23.04p ad=20.32p ps=163.84u pd=146.08u $ sixteen units
xr4 tail_source tail_switch vss rppd w=0.5u l={tail_length}
xm39 tail_switch enable vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide, its drop adds to the resistor

* replica of the tail for the feeds and the loop
xm40 feed_ref ptat_gate replica_source vss sg13_lv_nmos w=128u l=1u ng=16 as=23.04p ad=20.32p ps=163.84u pd=146.08u $ matches m11
xr5 replica_source replica_switch vss rppd w=0.5u l={tail_length}
xm41 replica_switch enable vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches m39
xm42 feed_ref feed_ref feed_supply vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for matching
xm10 ptat_gate feed_ref feed_supply vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m42, closes the loop
xm43 feed_supply enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches m15
xm44 feed_ref enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ park, off in test mode

* tracking tail, 2/15 of the unit branch, a share of the a1 loss at int1's four fingers
xm16 track_cascode vbp track_supply vdd sg13_lv_pmos w=3.2u l=3u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ unit pmos source at w/l scaled by 2/15
xm17 track_ref vbpc track_cascode vdd sg13_lv_pmos w=8.5u l=2u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ unit pmos cascode scaled by 4/15, same l
xm18 track_supply enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, drop well under 1 mv
xm19 track_ref track_ref track_ref_switch vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for matching
xm20 track_ref_switch enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches m22
xm36 track_ref enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ park, off in test mode
xm21 common track_ref track_switch vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches m19
xm22 track_switch enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, drop well under 1 mv

* feed to a1p, on with the tail
xm23 a1p feed_ref feed_fixed_p vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of m42
xm24 feed_fixed_p enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches m15
xm25 feed_track_p vbp feed_supply_p vdd sg13_lv_pmos w=1.6u l=3u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ half of m16
xm26 a1p vbpc feed_track_p vdd sg13_lv_pmos w=4.25u l=2u ng=1 as=1.445p ad=1.445p ps=9.18u pd=9.18u $ half of m17
xm27 feed_supply_p enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches m18

* feed to a1n, tracking part on after the ramp
xm28 a1n feed_ref feed_fixed_n vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of m42
xm29 feed_fixed_n enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches m15
xm30 feed_track_n vbp feed_supply_n vdd sg13_lv_pmos w=1.6u l=3u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ half of m16
xm31 a1n vbpc feed_track_n vdd sg13_lv_pmos w=4.25u l=2u ng=1 as=1.445p ad=1.445p ps=9.18u pd=9.18u $ half of m17
xm32 feed_supply_n late_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches m18
.ends negres
