* terminated integrator (int1, int5)
.subckt integ_term vdd vss ap an o1p o1n vbp vbpc vcas vbb vcas_t vbp_t vcas_cm vbp_cm fingers=5 cmfingers=2 cw=40u cl=40u rl=1.67u
* unit branch of five fingers; a node's weight is its finger count over five
* every finger copies the bias replica's, so weighted branches keep its current density
* pmos source 3.2u/2u a finger, long for low gm and noise, wide to stay saturated at 1.08 v
* pmos cascode 6.4u/2u a finger, gate on vbpc, which follows the branch current; long for output
* resistance at the bottom of the range, at the w/l that the vbpc diode is ratioed to
* upper cascode 0.8u/1u a finger, regulated by its booster
* booster 1u/1u a finger, source on the triode drain, load 0.5u/4u a finger on vbb (about 40 na)
* lower cascode 2u/1u a finger, wide so it degenerates the triode device little
* triode device 0.4u/2u a finger, long so vref sits near 0.56 v; g = 62 us at vds 0.16 v (tt)
* junction areas come from the kit's finger formula

* integrating capacitor across the pair, sized net of node parasitics
* the series resistor gives the capacitor 0.6 ns of phase lead against the branches' excess phase,
* which the node loss offset while the integrator gain was low
xc ap lead cap_cmim w={cw} l={cl}
xrl lead an vss rppd w=2u l={rl}

* diode device, the termination
xpsdp  hdp  vbp    vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpcdp  ap   vbpc   hdp  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnudp  ap   gdp    tdp  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnbdp  gdp  tdp    sdp  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpldp  gdp  vbb    vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xnldp  tdp  vcas   sdp  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtrdp  sdp  ap     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}
xpsdn  hdn  vbp    vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpcdn  an   vbpc   hdn  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnudn  an   gdn    tdn  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnbdn  gdn  tdn    sdn  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpldn  gdn  vbb    vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xnldn  tdn  vcas   sdn  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtrdn  sdn  an     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}

* output branch
xps1p  h1p  vbp    vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpc1p  o1p  vbpc   h1p  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnu1p  o1p  g1p    t1p  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnb1p  g1p  t1p    s1p  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpl1p  g1p  vbb    vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xnl1p  t1p  vcas   s1p  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtr1p  s1p  ap     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}
xps1n  h1n  vbp    vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpc1n  o1n  vbpc   h1n  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnu1n  o1n  g1n    t1n  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnb1n  g1n  t1n    s1n  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpl1n  g1n  vbb    vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xnl1n  t1n  vcas   s1n  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtr1n  s1n  an     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}

* test cross device, on in test mode only (int1)
* its triode fingers are 2.35u long for 0.85 of the diode's beta, which leaves a defined loss of 0.15 g
* its pmos source and cascode are lengthened by the same ratio, so the stack's own current is 0.85 of a branch
* and cmfb_in is not left to sink the difference
* switched stacks carry a switch under their booster loads, because a booster on a stack that is off
* holds a floating middle node and stalls the operating point
xpsxp  hxp  vbp_t  vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2.35u ng={fingers}
xpcxp  ap   vbpc   hxp  vdd sg13_lv_pmos w={fingers*6.4u} l=2.35u ng={fingers}
xnuxp  ap   gxp    txp  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnbxp  gxp  txp    sxp  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xplxp  gxp  vbb    kxp  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xpkxp  kxp  vbp_t  vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=1u ng={fingers}
xnlxp  txp  vcas_t sxp  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtrxp  sxp  an     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2.35u ng={fingers}
xpsxn  hxn  vbp_t  vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2.35u ng={fingers}
xpcxn  an   vbpc   hxn  vdd sg13_lv_pmos w={fingers*6.4u} l=2.35u ng={fingers}
xnuxn  an   gxn    txn  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnbxn  gxn  txn    sxn  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xplxn  gxn  vbb    kxn  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xpkxn  kxn  vbp_t  vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=1u ng={fingers}
xnlxn  txn  vcas_t sxn  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtrxn  sxn  ap     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2.35u ng={fingers}

* common-mode load, a diode and cross pair of cmfingers each, an even count (int1 0.5 g, int5 0.33 g)
xpsmp  hmp  vbp_cm vdd  vdd sg13_lv_pmos w={2*cmfingers*3.2u} l=2u ng={2*cmfingers}
xpcmp  ap   vbpc   hmp  vdd sg13_lv_pmos w={2*cmfingers*6.4u} l=2u ng={2*cmfingers}
xnump  ap   gmp    tmp  vss sg13_lv_nmos w={2*cmfingers*0.8u} l=1u ng={2*cmfingers}
xnbmp  gmp  tmp    smp  vss sg13_lv_nmos w={2*cmfingers*1u} l=1u ng={2*cmfingers}
xplmp  gmp  vbb    kmp  vdd sg13_lv_pmos w={2*cmfingers*0.5u} l=4u ng={2*cmfingers}
xpkmp  kmp  vbp_cm vdd  vdd sg13_lv_pmos w={2*cmfingers*0.5u} l=1u ng={2*cmfingers}
xnlmp  tmp  vcas_cm smp  vss sg13_lv_nmos w={2*cmfingers*2u} l=1u ng={2*cmfingers}
xtdmp  smp  ap     vss  vss sg13_lv_nmos w={cmfingers*0.4u} l=2u ng={cmfingers}
xtxmp  smp  an     vss  vss sg13_lv_nmos w={cmfingers*0.4u} l=2u ng={cmfingers}

xpsmn  hmn  vbp_cm vdd  vdd sg13_lv_pmos w={2*cmfingers*3.2u} l=2u ng={2*cmfingers}
xpcmn  an   vbpc   hmn  vdd sg13_lv_pmos w={2*cmfingers*6.4u} l=2u ng={2*cmfingers}
xnumn  an   gmn    tmn  vss sg13_lv_nmos w={2*cmfingers*0.8u} l=1u ng={2*cmfingers}
xnbmn  gmn  tmn    smn  vss sg13_lv_nmos w={2*cmfingers*1u} l=1u ng={2*cmfingers}
xplmn  gmn  vbb    kmn  vdd sg13_lv_pmos w={2*cmfingers*0.5u} l=4u ng={2*cmfingers}
xpkmn  kmn  vbp_cm vdd  vdd sg13_lv_pmos w={2*cmfingers*0.5u} l=1u ng={2*cmfingers}
xnlmn  tmn  vcas_cm smn  vss sg13_lv_nmos w={2*cmfingers*2u} l=1u ng={2*cmfingers}
xtdmn  smn  an     vss  vss sg13_lv_nmos w={cmfingers*0.4u} l=2u ng={cmfingers}
xtxmn  smn  ap     vss  vss sg13_lv_nmos w={cmfingers*0.4u} l=2u ng={cmfingers}

* estimated wire loads
xwp ap vss cparasitic c=30f
xwn an vss cparasitic c=30f
.ends integ_term
