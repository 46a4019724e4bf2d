* terminated integrator (int1, int5)
.subckt integ_term vdd vss ap an o1p o1n vbp vbpc vcas vcas2 vcas_t vbp_t vcas_cm vbp_cm scale=1 cw=40u cl=40u
* unit branch scaled by the node weight; the bias replica uses the same unit
* wp: pmos source 8u/2u, long for low gm and noise, vsd,sat about 0.25 v
* wu: upper cascode 4u/1u, intrinsic gain above 50
* wl: lower cascode 10u/1u, wide so its gm degenerates the triode device little
* wtr: triode device 2u/2u, long so vref sits near 0.56 v; g = 62 us at vds 0.16 v (tt)
.param wp={8u*scale} wu={4u*scale} wl={10u*scale} wtr={2u*scale}

* integrating capacitor across the pair, sized net of node parasitics
xc ap an cap_cmim w={cw} l={cl}

* diode device, the termination
xpsdp  hdp  vbp    vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpcdp  ap   vbpc   hdp  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnudp  ap   vcas2  tdp  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnldp  tdp  vcas   sdp  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtrdp  sdp  ap     vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}
xpsdn  hdn  vbp    vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpcdn  an   vbpc   hdn  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnudn  an   vcas2  tdn  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnldn  tdn  vcas   sdn  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtrdn  sdn  an     vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}

* output branch
xps1p  h1p  vbp    vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc1p  o1p  vbpc   h1p  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnu1p  o1p  vcas2  t1p  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnl1p  t1p  vcas   s1p  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtr1p  s1p  ap     vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}
xps1n  h1n  vbp    vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc1n  o1n  vbpc   h1n  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnu1n  o1n  vcas2  t1n  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnl1n  t1n  vcas   s1n  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtr1n  s1n  an     vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}

* test cross device at 0.85 of the diode, on in test mode only (int1)
* it leaves a defined loss of 0.15 g on the node
xpsxp  hxp  vbp_t  vdd  vdd sg13_lv_pmos w={0.85*wp} l=2u as={0.85*wp*0.34u} ad={0.85*wp*0.34u} ps={2*(0.85*wp+0.34u)} pd={2*(0.85*wp+0.34u)}
xpcxp  ap   vbpc   hxp  vdd sg13_lv_pmos w={0.85*wp} l=0.5u as={0.85*wp*0.34u} ad={0.85*wp*0.34u} ps={2*(0.85*wp+0.34u)} pd={2*(0.85*wp+0.34u)}
xnuxp  ap   vcas2  txp  vss sg13_lv_nmos w={0.85*wu} l=1u as={0.85*wu*0.34u} ad={0.85*wu*0.34u} ps={2*(0.85*wu+0.34u)} pd={2*(0.85*wu+0.34u)}
xnlxp  txp  vcas_t sxp  vss sg13_lv_nmos w={0.85*wl} l=1u as={0.85*wl*0.34u} ad={0.85*wl*0.34u} ps={2*(0.85*wl+0.34u)} pd={2*(0.85*wl+0.34u)}
xtrxp  sxp  an     vss  vss sg13_lv_nmos w={0.85*wtr} l=2u as={0.85*wtr*0.34u} ad={0.85*wtr*0.34u} ps={2*(0.85*wtr+0.34u)} pd={2*(0.85*wtr+0.34u)}
xpsxn  hxn  vbp_t  vdd  vdd sg13_lv_pmos w={0.85*wp} l=2u as={0.85*wp*0.34u} ad={0.85*wp*0.34u} ps={2*(0.85*wp+0.34u)} pd={2*(0.85*wp+0.34u)}
xpcxn  an   vbpc   hxn  vdd sg13_lv_pmos w={0.85*wp} l=0.5u as={0.85*wp*0.34u} ad={0.85*wp*0.34u} ps={2*(0.85*wp+0.34u)} pd={2*(0.85*wp+0.34u)}
xnuxn  an   vcas2  txn  vss sg13_lv_nmos w={0.85*wu} l=1u as={0.85*wu*0.34u} ad={0.85*wu*0.34u} ps={2*(0.85*wu+0.34u)} pd={2*(0.85*wu+0.34u)}
xnlxn  txn  vcas_t sxn  vss sg13_lv_nmos w={0.85*wl} l=1u as={0.85*wl*0.34u} ad={0.85*wl*0.34u} ps={2*(0.85*wl+0.34u)} pd={2*(0.85*wl+0.34u)}
xtrxn  sxn  ap     vss  vss sg13_lv_nmos w={0.85*wtr} l=2u as={0.85*wtr*0.34u} ad={0.85*wtr*0.34u} ps={2*(0.85*wtr+0.34u)} pd={2*(0.85*wtr+0.34u)}

* common-mode load, a diode and cross pair at 0.5 g (int5 only)
xpsmp  hmp  vbp_cm vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpcmp  ap   vbpc   hmp  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnump  ap   vcas2  tmp  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnlmp  tmp  vcas_cm smp  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtdmp  smp  ap     vss  vss sg13_lv_nmos w={0.5*wtr} l=2u as={0.5*wtr*0.34u} ad={0.5*wtr*0.34u} ps={2*(0.5*wtr+0.34u)} pd={2*(0.5*wtr+0.34u)}
xtxmp  smp  an     vss  vss sg13_lv_nmos w={0.5*wtr} l=2u as={0.5*wtr*0.34u} ad={0.5*wtr*0.34u} ps={2*(0.5*wtr+0.34u)} pd={2*(0.5*wtr+0.34u)}

xpsmn  hmn  vbp_cm vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpcmn  an   vbpc   hmn  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnumn  an   vcas2  tmn  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnlmn  tmn  vcas_cm smn  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtdmn  smn  an     vss  vss sg13_lv_nmos w={0.5*wtr} l=2u as={0.5*wtr*0.34u} ad={0.5*wtr*0.34u} ps={2*(0.5*wtr+0.34u)} pd={2*(0.5*wtr+0.34u)}
xtxmn  smn  ap     vss  vss sg13_lv_nmos w={0.5*wtr} l=2u as={0.5*wtr*0.34u} ad={0.5*wtr*0.34u} ps={2*(0.5*wtr+0.34u)} pd={2*(0.5*wtr+0.34u)}

* estimated wire loads
xwp ap vss cparasitic c=30f
xwn an vss cparasitic c=30f
.ends integ_term
