.subckt cmfb_in vdd vss a1p a1n vref vbp vbpc

* common-mode sense, one pair per side
xm1 sense a1p tail_p vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion for gm, about 4 um2 of gate on a1
xm2 control vref tail_p vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches m1
xm3 sense a1n tail_n vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches m1
xm4 control vref tail_n vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches m1
xm5 tail_p vref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one iref copy
xm6 tail_n vref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one iref copy
* the sense drains see the same load as the control drains, so drain-induced offset cancels
xm7 sense_top sense vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches m8
xm18 sense vbpc sense_top vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches m17

* trim mirror and fixed sinks
xm8 control_top control vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ short l keeps the mirror pole clear of the loop crossover
xm17 control vbpc control_top vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of m15, so m8 sees the drain voltage of m9
* each trim is two copies of m8 rather than one wide device, which carries a few percent less per width
xm9 trim_p control vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:2, 10 ua standing, 0 to 20 ua range
xm21 trim_p control vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ second copy of m8
xm10 trim_n control vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:2, 10 ua standing, 0 to 20 ua range
xm22 trim_n control vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ second copy of m8
* cascodes keep the trim output conductance out of the a1 loss
xm15 a1p vbpc trim_p vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ low density keeps the trim out of triode
xm23 a1p vbpc trim_p vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ second copy of m15
xm16 a1n vbpc trim_n vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches m15
xm24 a1n vbpc trim_n vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ second copy of m15
xm11 sink_p vref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two iref copies balance the trim
xm12 sink_p vref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second iref copy
xm13 sink_n vref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two iref copies balance the trim
xm14 sink_n vref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second iref copy
* an uncascoded iref copy has about 0.7 microsiemens of output conductance, far above the a1 loss budget at the low end
* vref on the cascode gate gives the sinks about 0.3 v at every tuning setting
xm19 a1p vref sink_p vss sg13_lv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ weak inversion keeps vgs near 0.25 v, long for output resistance
xm20 a1n vref sink_n vss sg13_lv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ matches m19
.ends cmfb_in
