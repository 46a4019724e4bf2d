* lossless integrator (int2, int4)
.subckt integ_l vdd vss ap an o1p o1n o2p o2n vbp vbpc vcas vcas2 scale=1 cw=40u cl=40u
* unit branch scaled by the node weight; the bias replica uses the same unit
* wp: pmos source 8u/2u, long for low gm and noise, vsd,sat about 0.25 v
* wu: upper cascode 4u/1u, intrinsic gain above 50
* wl: lower cascode 10u/1u, wide so its gm degenerates the triode device little
* wtr: triode device 2u/2u, long so vref sits near 0.56 v; g = 62 us at vds 0.16 v (tt)
.param wp={8u*scale} wu={4u*scale} wl={10u*scale} wtr={2u*scale}

* integrating capacitor across the pair, sized net of node parasitics
xc ap an cap_cmim w={cw} l={cl}

* diode and cross devices under one shared cascode stack
xpsdp  hdp  vbp   vdd  vdd sg13_lv_pmos w={2*wp} l=2u as={2*wp*0.34u} ad={2*wp*0.34u} ps={2*(2*wp+0.34u)} pd={2*(2*wp+0.34u)}
xpcdp  ap   vbpc  hdp  vdd sg13_lv_pmos w={2*wp} l=0.5u as={2*wp*0.34u} ad={2*wp*0.34u} ps={2*(2*wp+0.34u)} pd={2*(2*wp+0.34u)}
xnudp  ap   vcas2 tdp  vss sg13_lv_nmos w={2*wu} l=1u as={2*wu*0.34u} ad={2*wu*0.34u} ps={2*(2*wu+0.34u)} pd={2*(2*wu+0.34u)}
xnldp  tdp  vcas  sdp  vss sg13_lv_nmos w={2*wl} l=1u as={2*wl*0.34u} ad={2*wl*0.34u} ps={2*(2*wl+0.34u)} pd={2*(2*wl+0.34u)}
xtddp  sdp  ap    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}
xtxdp  sdp  an    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}

xpsdn  hdn  vbp   vdd  vdd sg13_lv_pmos w={2*wp} l=2u as={2*wp*0.34u} ad={2*wp*0.34u} ps={2*(2*wp+0.34u)} pd={2*(2*wp+0.34u)}
xpcdn  an   vbpc  hdn  vdd sg13_lv_pmos w={2*wp} l=0.5u as={2*wp*0.34u} ad={2*wp*0.34u} ps={2*(2*wp+0.34u)} pd={2*(2*wp+0.34u)}
xnudn  an   vcas2 tdn  vss sg13_lv_nmos w={2*wu} l=1u as={2*wu*0.34u} ad={2*wu*0.34u} ps={2*(2*wu+0.34u)} pd={2*(2*wu+0.34u)}
xnldn  tdn  vcas  sdn  vss sg13_lv_nmos w={2*wl} l=1u as={2*wl*0.34u} ad={2*wl*0.34u} ps={2*(2*wl+0.34u)} pd={2*(2*wl+0.34u)}
xtddn  sdn  an    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}
xtxdn  sdn  ap    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}

* output branch 1, its pmos source at the destination
xps1p  h1p  vbp   vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc1p  o1p  vbpc  h1p  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnu1p  o1p  vcas2 t1p  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnl1p  t1p  vcas  s1p  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtr1p  s1p  ap    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}
xps1n  h1n  vbp   vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc1n  o1n  vbpc  h1n  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnu1n  o1n  vcas2 t1n  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnl1n  t1n  vcas  s1n  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtr1n  s1n  an    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}

* output branch 2
xps2p  h2p  vbp   vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc2p  o2p  vbpc  h2p  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnu2p  o2p  vcas2 t2p  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnl2p  t2p  vcas  s2p  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtr2p  s2p  ap    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}
xps2n  h2n  vbp   vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc2n  o2n  vbpc  h2n  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnu2n  o2n  vcas2 t2n  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnl2n  t2n  vcas  s2n  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtr2n  s2n  an    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}

* estimated wire loads
xwp ap vss cparasitic c=30f
xwn an vss cparasitic c=30f
.ends integ_l
