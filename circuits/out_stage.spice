* output stage, two copies of int5 per side for 0 db dc current gain
.subckt out_stage vdd vss a5p a5n outp outn vbp vbpc vcas vcas2 scale=1
* same unit branch as the integrators, pmos sources matched so the ports carry signal current only
.param wp={8u*scale} wu={4u*scale} wl={10u*scale} wtr={2u*scale}

xps1p  h1p  vbp    vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc1p  outp vbpc   h1p  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnu1p  outp vcas2  t1p  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnl1p  t1p  vcas   s1p  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtr1p  s1p  a5p    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}
xps2p  h2p  vbp    vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc2p  outp vbpc   h2p  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnu2p  outp vcas2  t2p  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnl2p  t2p  vcas   s2p  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtr2p  s2p  a5p    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}

xps1n  h1n  vbp    vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc1n  outn vbpc   h1n  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnu1n  outn vcas2  t1n  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnl1n  t1n  vcas   s1n  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtr1n  s1n  a5n    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}
xps2n  h2n  vbp    vdd  vdd sg13_lv_pmos w={wp} l=2u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc2n  outn vbpc   h2n  vdd sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnu2n  outn vcas2  t2n  vss sg13_lv_nmos w={wu} l=1u as={wu*0.34u} ad={wu*0.34u} ps={2*(wu+0.34u)} pd={2*(wu+0.34u)}
xnl2n  t2n  vcas   s2n  vss sg13_lv_nmos w={wl} l=1u as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
xtr2n  s2n  a5n    vss  vss sg13_lv_nmos w={wtr} l=2u as={wtr*0.34u} ad={wtr*0.34u} ps={2*(wtr+0.34u)} pd={2*(wtr+0.34u)}

* estimated wire loads
xwp outp vss cparasitic c=40f
xwn outn vss cparasitic c=40f
.ends out_stage
