* lossless integrator int3, the drawn core
.subckt integ_c3 vdd vss ap an o1p o1n o2p o2n vbp vbpc vcas vbb vcas_n vbp_n fingers=6 cw=58.5u cl=58.5u rl=4.0u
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

* integrating capacitor across the pair, sized net of node parasitics, as cw by cl
* drawn as four quarters, two with the top plate on each side, so both sides see the same bottom-plate load
* the series resistor gives the capacitor phase lead against the branches' excess phase, which the
* node loss offset while the integrator gain was low; its length is set on the extracted core at ff_cold,
* where 4u (about 3 ns) gave the least ripple at 2.5 mhz of 1.6u to 4u, and 5u lost again at ss_hot
xc1 ap lead cap_cmim w={cw/2} l={cl/2}
xc2 lead ap cap_cmim w={cw/2} l={cl/2}
xc3 lead ap cap_cmim w={cw/2} l={cl/2}
xc4 ap lead cap_cmim w={cw/2} l={cl/2}
xrl lead an vss rppd w=2u l={rl}

* diode and cross devices under one shared cascode stack
xpsdp  hdp  vbp    vdd  vdd sg13_lv_pmos w={2*fingers*3.2u} l=2u ng={2*fingers}
xpcdp  ap   vbpc   hdp  vdd sg13_lv_pmos w={2*fingers*6.4u} l=2u ng={2*fingers}
xnudp  ap   gdp    tdp  vss sg13_lv_nmos w={2*fingers*0.8u} l=1u ng={2*fingers}
xnbdp  gdp  tdp    sdp  vss sg13_lv_nmos w={2*fingers*1u} l=1u ng={2*fingers}
xpldp  gdp  vbb    vdd  vdd sg13_lv_pmos w={2*fingers*0.5u} l=4u ng={2*fingers}
xnldp  tdp  vcas   sdp  vss sg13_lv_nmos w={2*fingers*2u} l=1u ng={2*fingers}
xtddp  sdp  ap     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}
xtxdp  sdp  an     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}

xpsdn  hdn  vbp    vdd  vdd sg13_lv_pmos w={2*fingers*3.2u} l=2u ng={2*fingers}
xpcdn  an   vbpc   hdn  vdd sg13_lv_pmos w={2*fingers*6.4u} l=2u ng={2*fingers}
xnudn  an   gdn    tdn  vss sg13_lv_nmos w={2*fingers*0.8u} l=1u ng={2*fingers}
xnbdn  gdn  tdn    sdn  vss sg13_lv_nmos w={2*fingers*1u} l=1u ng={2*fingers}
xpldn  gdn  vbb    vdd  vdd sg13_lv_pmos w={2*fingers*0.5u} l=4u ng={2*fingers}
xnldn  tdn  vcas   sdn  vss sg13_lv_nmos w={2*fingers*2u} l=1u ng={2*fingers}
xtddn  sdn  an     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}
xtxdn  sdn  ap     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}

* output branch 1 into int2, off in test mode through its own gates
* its booster loads sit under a switch on vbp_n, so the booster is off with the branch
xps1p  h1p  vbp_n  vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpc1p  o1p  vbpc   h1p  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnu1p  o1p  g1p    t1p  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnb1p  g1p  t1p    s1p  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpl1p  g1p  vbb    k1p  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xpk1p  k1p  vbp_n  vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=1u ng={fingers}
xnl1p  t1p  vcas_n s1p  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtr1p  s1p  ap     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}
xps1n  h1n  vbp_n  vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpc1n  o1n  vbpc   h1n  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnu1n  o1n  g1n    t1n  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnb1n  g1n  t1n    s1n  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpl1n  g1n  vbb    k1n  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xpk1n  k1n  vbp_n  vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=1u ng={fingers}
xnl1n  t1n  vcas_n s1n  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtr1n  s1n  an     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}

* output branch 2
xps2p  h2p  vbp    vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpc2p  o2p  vbpc   h2p  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnu2p  o2p  g2p    t2p  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnb2p  g2p  t2p    s2p  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpl2p  g2p  vbb    vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xnl2p  t2p  vcas   s2p  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtr2p  s2p  ap     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}
xps2n  h2n  vbp    vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpc2n  o2n  vbpc   h2n  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnu2n  o2n  g2n    t2n  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnb2n  g2n  t2n    s2n  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpl2n  g2n  vbb    vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xnl2n  t2n  vcas   s2n  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtr2n  s2n  an     vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}
.ends integ_c3
