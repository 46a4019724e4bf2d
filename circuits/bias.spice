.subckt bias vdd vss iref vctrl vref vcas vcas2 vbp vbpc vbpc_aux

* reference
xmref iref iref vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode, 5 ua sets vref
xrref iref vref vss rppd w=0.5u l=10u $ ties the vref port to the diode, carries no dc current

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
xmbu vbpc vcas2 bmiddle vss sg13_lv_nmos w=8u l=2u ng=5
xmbl bmiddle vcas bdrain vss sg13_lv_nmos w=20u l=2u ng=5
xmbt bdrain vref vss vss sg13_lv_nmos w=2u l=2u ng=5
xmbcp vbpc vbpc vdd vdd sg13_lv_pmos w=1.6u l=0.8u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ w/l of 2 against 8 for the unit source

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
xrdiv7 div6 div7 vss rhigh w=0.5u l=10u
xrdiv8 div7 target vss rhigh w=0.5u l=10u
xrdiv9 target div9 vss rhigh w=0.5u l=10u
xrdiv10 div9 div10 vss rhigh w=0.5u l=10u
xrdiv11 div10 vss vss rhigh w=0.5u l=10u

* ota tails and offset
xmt1 tailp pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units on the target side
xmt2 tailp pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt3 tailp pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt4 tailn pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit on the sense side
xroff tailp tailn vss rppd w=0.5u l=24u
* the 1.25 ua unit that crosses this resistor sets the 15 mv offset of the map

* ota input pair
xmin1 fold1 target tailp tailp sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ weak inversion, bulk on source for headroom
xmin2 fold2 drain tailn tailn sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* ota folded branches
xmfs1 fold1 nbias vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ about 6.5 ua each, low vdsat for a low vcas
xmfs2 fold2 nbias vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmfc1 leg ncas fold1 vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ about 4 ua
xmfc2 vcas ncas fold2 vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* level shift and compensation
* the output leg current through a resistor sets vcas2 about 0.23 v above vcas.
* a diode shift grows to 0.36 v at ss and -40 c and drives the leg into the supply.
xrshift vcas2 vcas vss rppd w=0.5u l=115u
xcshift vcas2 vcas cap_cmim w=26u l=26u $ ties vcas2 to vcas above 1 mhz
* the replica cascodes leave saturation near the top of the map, which brings the vbp pole into the loop.
xccomp vcas vss cap_cmim w=45u l=45u $ 3 pf keeps the phase margin above 60 degrees

* output mirror
xmlm1 leg leg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ simple mirror, one device of headroom at the top
xmlm2 vcas2 leg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* replica branch, the integrators' unit of five fingers
xmrs source vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=5
xmrc vbp vbpc source vdd sg13_lv_pmos w=16u l=1u ng=5
xmru vbp vcas2 middle vss sg13_lv_nmos w=8u l=2u ng=5
xmrl middle vcas drain vss sg13_lv_nmos w=20u l=2u ng=5
xmrt drain vref vss vss sg13_lv_nmos w=2u l=2u ng=5

.ends bias
