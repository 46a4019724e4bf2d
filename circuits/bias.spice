.subckt bias vdd vss iref vctrl vref vcas vbb vbp vbpc vbpc_aux

* reference
xmref iref iref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode, 5 ua sets vref
xrref iref vref vss rppd w=0.5u l=10u $ ties the vref port to the diode, carries no dc current
xciref iref vss cap_cmim w=30u l=30u $ about 1.4 pf, without it the node had only the diode's gate and transients from a dead circuit stalled there

* pmos mirror gate
xmpref pbias vref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one iref copy
xmpd1 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four units at 1.25 ua each
xmpd2 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd3 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd4 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos sink gate
xmnd1 nbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units, 2.5 ua
xmnd2 nbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd nbias nbias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion keeps the sink vdsat low

* ota cascode gates
xmcd1 ncas pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit
xmcd ncas ncas vss vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ puts the folding nodes near 0.1 v

* branch cascode gate
* a copy of the replica stack into a diode of a quarter of the source's w/l keeps the pmos source
* just saturated over the whole range, from weak inversion at the bottom to 17 ua at the top
xmbu vbpc boost_c bmiddle vss sg13_lv_nmos w=4u l=1u ng=5 $ copy of the first replica's nmos stack
xbboost_c boost_c bmiddle bdrain vss sg13_lv_nmos w=5u l=1u ng=5
xlboost_c boost_c vbb vdd vdd sg13_lv_pmos w=2.5u l=4u ng=5
xmbl bmiddle vcas bdrain vss sg13_lv_nmos w=10u l=1u ng=5
xmbt bdrain vref vss vss sg13_lv_nmos w=2u l=2u ng=5
xmbcp vbpc vbpc vdd vdd sg13_lv_pmos w=1.6u l=0.8u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ w/l 2 against 8 for the unit source

* booster load gate
* every booster load is a finger of 0.5u/4u on vbb, about 40 na, independent of the branch current,
* so no booster can hold its cascode off while vbp sits at the supply
xmbbn vbb nbias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2.5 ua
xmbbp vbb vbb vdd vdd sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ w/l 64 times a load finger

* fixed cascode gate for cmfb_in
xmacd vbpc_aux nbias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2.5 ua
xmacp vbpc_aux vbpc_aux vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low gate keeps the 10 ua trims saturated

* control divider
xrdiv1 vctrl div1 vss rhigh w=0.5u l=10u
xrdiv2 div1 div2 vss rhigh w=0.5u l=10u
xrdiv3 div2 div3 vss rhigh w=0.5u l=10u
xrdiv4 div3 div4 vss rhigh w=0.5u l=10u
xrdiv5 div4 div5 vss rhigh w=0.5u l=10u
xrdiv6 div5 div6 vss rhigh w=0.5u l=10u
xrdiv7 div6 tap vss rhigh w=0.5u l=10u
xrdiv8 tap div8 vss rhigh w=0.5u l=10u
xrdiv9 div8 div9 vss rhigh w=0.5u l=10u
xrdiv10 div9 div10 vss rhigh w=0.5u l=10u
xrdiv11 div10 vss vss rhigh w=0.5u l=10u

* step current, tap less an offset over fifteen rhigh units of 1u/10u, about 200 kohm
* the tail unit feeds the tap side alone, and the half that crosses the offset resistor sets sense about 5 mv below the tap.
* with units of 0.5u/10u the sense node's pole sat near the crossover at the largest step current,
* leaving 40 deg of margin at ff_cold_pw. half the resistance at twice the current puts it an octave higher
xmvt step_tail_t pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit
xroff step_tail_t step_tail_s vss rppd w=0.5u l=21u
xmvi1 step_diode tap step_tail_t step_tail_t sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small gate on the 200 kohm sense node
xmvi2 step_out sense step_tail_s step_tail_s sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvl1 step_diode step_diode vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ near the density of xmvn at the top of the cutoff range
xmvl2 step_out step_diode vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcstep step_out vss cap_cmim w=58u l=58u $ 5 pf, crossover well below the pole of the sense node
xmvn step_p step_out vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 0.1 to 2 ua over the range
xmvp step_p step_p vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvs1 sense step_p vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvs2 gate_b step_p vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy into the string
xmvs3 step_sink step_p vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy for the sink
xmvd step_sink step_sink vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvk vref step_sink vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrv1 sense rv1 vss rhigh w=1u l=10u
xrv2 rv1 rv2 vss rhigh w=1u l=10u
xrv3 rv2 rv3 vss rhigh w=1u l=10u
xrv4 rv3 rv4 vss rhigh w=1u l=10u
xrv5 rv4 rv5 vss rhigh w=1u l=10u
xrv6 rv5 rv6 vss rhigh w=1u l=10u
xrv7 rv6 rv7 vss rhigh w=1u l=10u
xrv8 rv7 rv8 vss rhigh w=1u l=10u
xrv9 rv8 rv9 vss rhigh w=1u l=10u
xrv10 rv9 rv10 vss rhigh w=1u l=10u
xrv11 rv10 rv11 vss rhigh w=1u l=10u
xrv12 rv11 rv12 vss rhigh w=1u l=10u
xrv13 rv12 rv13 vss rhigh w=1u l=10u
xrv14 rv13 rv14 vss rhigh w=1u l=10u
xrv15 rv14 vss vss rhigh w=1u l=10u

* gate step above vref
* the first replica's gate stays on vref so that vbp copies a branch at its node voltage
* the step current enters at gate_b and is sunk again at vref, so the vref diode carries none of it
* five units of the converter's own, so the step is a third of the sense voltage
xrs1 gate_b rs1 vss rhigh w=1u l=10u
xrs2 rs1 rs2 vss rhigh w=1u l=10u
xrs3 rs2 rs3 vss rhigh w=1u l=10u
xrs4 rs3 rs4 vss rhigh w=1u l=10u
xrs5 rs4 vref vss rhigh w=1u l=10u

* reference current into the second replica
xmset1 node_b pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units, 2.5 ua, 0.625 ua for each replica unit
xmset2 node_b pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb node_b vbp vss rhigh w=0.5u l=40u $ lowers the node_b gain, carries no dc current in lock

* level shift of the compared nodes
xmfa vdd vbp shift_a vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matched followers bring both nodes into the ota input range
xmfb vdd node_b shift_b vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmka shift_a nbias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2.5 ua
xmkb shift_b nbias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ota tail
xmt1 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four units
xmt2 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt3 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt4 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ota input pair
xmin1 fold1 shift_b tail tail sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ weak inversion, bulk on source for headroom
xmin2 fold2 shift_a tail tail sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* ota folded branches
xmfs1 fold1 nbias vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ about 6.5 ua each, low vdsat for a low vcas
xmfs2 fold2 nbias vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmfc1 leg ncas fold1 vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ about 4 ua
xmfc2 vcas ncas fold2 vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* compensation
xccomp vcas vss cap_cmim w=146u l=146u $ 32 pf, the replica boosters add a pole near the crossover and four units a side give four times the loop gain

* output mirror, straight into vcas
* a series resistor here carried the leg current and put xmlm2 in triode at 1.08 v once vcas rose
* above 0.6 v, which left the loop 13 db of gain at ss_hot and vctrl = 0.1 v
xmlm1 leg leg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ simple mirror, one device of headroom at the top
xmlm2 vcas leg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* start-up
* until the replica carries current, vbp sits near the supply and the ota's input pair is starved,
* so a sense copy of the replica turns on a pull-up into vcas that the running replica shuts off again
xmsc start_sense vbp vdd vdd sg13_lv_pmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ one finger of the replica
xmsk start_sense nbias vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.15 ua, below the finger's least current
xmsu vcas start_sense vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1 ua while the sense node is low

* replica pair, the integrators' unit of five fingers
* the loop holds node_b at vbp, where the pair's current difference equals the reference current,
* so g_eff of a unit is 0.625 ua over the gate step
* four units on each side, so that the mismatch of the pair weighs half as much against the reference current
* each unit's triode device is four series levels of twenty branch fingers (0.4u/2u), the w/l of five
* fingers at sixteen times their area. single 1.6u/8u fingers are a different device and carried more current
* than a branch at the same bias, so vbp overfed every branch, the nodes sat 45 to 61 mv above vref and the
* pmos stacks left saturation at 1.08 v
xmrs_1 source vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=5
xmrc_1 vbp vbpc source vdd sg13_lv_pmos w=32u l=2u ng=5
xmru_1 vbp boost middle vss sg13_lv_nmos w=4u l=1u ng=5
xbboost_1 boost middle drain vss sg13_lv_nmos w=5u l=1u ng=5
xlboost_1 boost vbb vdd vdd sg13_lv_pmos w=2.5u l=4u ng=5
xmrl_1 middle vcas drain vss sg13_lv_nmos w=10u l=1u ng=5
xmrt_1a drain vref stack_1_1 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_1b stack_1_1 vref stack_1_2 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_1c stack_1_2 vref stack_1_3 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_1d stack_1_3 vref vss vss sg13_lv_nmos w=8u l=2u ng=20
xmrs_2 source vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=5
xmrc_2 vbp vbpc source vdd sg13_lv_pmos w=32u l=2u ng=5
xmru_2 vbp boost middle vss sg13_lv_nmos w=4u l=1u ng=5
xbboost_2 boost middle drain vss sg13_lv_nmos w=5u l=1u ng=5
xlboost_2 boost vbb vdd vdd sg13_lv_pmos w=2.5u l=4u ng=5
xmrl_2 middle vcas drain vss sg13_lv_nmos w=10u l=1u ng=5
xmrt_2a drain vref stack_2_1 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_2b stack_2_1 vref stack_2_2 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_2c stack_2_2 vref stack_2_3 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_2d stack_2_3 vref vss vss sg13_lv_nmos w=8u l=2u ng=20
xmrs_3 source vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=5
xmrc_3 vbp vbpc source vdd sg13_lv_pmos w=32u l=2u ng=5
xmru_3 vbp boost middle vss sg13_lv_nmos w=4u l=1u ng=5
xbboost_3 boost middle drain vss sg13_lv_nmos w=5u l=1u ng=5
xlboost_3 boost vbb vdd vdd sg13_lv_pmos w=2.5u l=4u ng=5
xmrl_3 middle vcas drain vss sg13_lv_nmos w=10u l=1u ng=5
xmrt_3a drain vref stack_3_1 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_3b stack_3_1 vref stack_3_2 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_3c stack_3_2 vref stack_3_3 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_3d stack_3_3 vref vss vss sg13_lv_nmos w=8u l=2u ng=20
xmrs_4 source vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=5
xmrc_4 vbp vbpc source vdd sg13_lv_pmos w=32u l=2u ng=5
xmru_4 vbp boost middle vss sg13_lv_nmos w=4u l=1u ng=5
xbboost_4 boost middle drain vss sg13_lv_nmos w=5u l=1u ng=5
xlboost_4 boost vbb vdd vdd sg13_lv_pmos w=2.5u l=4u ng=5
xmrl_4 middle vcas drain vss sg13_lv_nmos w=10u l=1u ng=5
xmrt_4a drain vref stack_4_1 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_4b stack_4_1 vref stack_4_2 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_4c stack_4_2 vref stack_4_3 vss sg13_lv_nmos w=8u l=2u ng=20
xmrt_4d stack_4_3 vref vss vss sg13_lv_nmos w=8u l=2u ng=20
xmbs_1 source_b vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=5
xmbc_1 node_b vbpc source_b vdd sg13_lv_pmos w=32u l=2u ng=5
xmbu2_1 node_b boost_b middle_b vss sg13_lv_nmos w=4u l=1u ng=5
xbboost_b_1 boost_b middle_b drain_b vss sg13_lv_nmos w=5u l=1u ng=5
xlboost_b_1 boost_b vbb vdd vdd sg13_lv_pmos w=2.5u l=4u ng=5
xmbl2_1 middle_b vcas drain_b vss sg13_lv_nmos w=10u l=1u ng=5
xmbt2_1a drain_b gate_b stack_b_1_1 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_1b stack_b_1_1 gate_b stack_b_1_2 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_1c stack_b_1_2 gate_b stack_b_1_3 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_1d stack_b_1_3 gate_b vss vss sg13_lv_nmos w=8u l=2u ng=20
xmbs_2 source_b vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=5
xmbc_2 node_b vbpc source_b vdd sg13_lv_pmos w=32u l=2u ng=5
xmbu2_2 node_b boost_b middle_b vss sg13_lv_nmos w=4u l=1u ng=5
xbboost_b_2 boost_b middle_b drain_b vss sg13_lv_nmos w=5u l=1u ng=5
xlboost_b_2 boost_b vbb vdd vdd sg13_lv_pmos w=2.5u l=4u ng=5
xmbl2_2 middle_b vcas drain_b vss sg13_lv_nmos w=10u l=1u ng=5
xmbt2_2a drain_b gate_b stack_b_2_1 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_2b stack_b_2_1 gate_b stack_b_2_2 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_2c stack_b_2_2 gate_b stack_b_2_3 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_2d stack_b_2_3 gate_b vss vss sg13_lv_nmos w=8u l=2u ng=20
xmbs_3 source_b vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=5
xmbc_3 node_b vbpc source_b vdd sg13_lv_pmos w=32u l=2u ng=5
xmbu2_3 node_b boost_b middle_b vss sg13_lv_nmos w=4u l=1u ng=5
xbboost_b_3 boost_b middle_b drain_b vss sg13_lv_nmos w=5u l=1u ng=5
xlboost_b_3 boost_b vbb vdd vdd sg13_lv_pmos w=2.5u l=4u ng=5
xmbl2_3 middle_b vcas drain_b vss sg13_lv_nmos w=10u l=1u ng=5
xmbt2_3a drain_b gate_b stack_b_3_1 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_3b stack_b_3_1 gate_b stack_b_3_2 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_3c stack_b_3_2 gate_b stack_b_3_3 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_3d stack_b_3_3 gate_b vss vss sg13_lv_nmos w=8u l=2u ng=20
xmbs_4 source_b vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=5
xmbc_4 node_b vbpc source_b vdd sg13_lv_pmos w=32u l=2u ng=5
xmbu2_4 node_b boost_b middle_b vss sg13_lv_nmos w=4u l=1u ng=5
xbboost_b_4 boost_b middle_b drain_b vss sg13_lv_nmos w=5u l=1u ng=5
xlboost_b_4 boost_b vbb vdd vdd sg13_lv_pmos w=2.5u l=4u ng=5
xmbl2_4 middle_b vcas drain_b vss sg13_lv_nmos w=10u l=1u ng=5
xmbt2_4a drain_b gate_b stack_b_4_1 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_4b stack_b_4_1 gate_b stack_b_4_2 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_4c stack_b_4_2 gate_b stack_b_4_3 vss sg13_lv_nmos w=8u l=2u ng=20
xmbt2_4d stack_b_4_3 gate_b vss vss sg13_lv_nmos w=8u l=2u ng=20

.ends bias
