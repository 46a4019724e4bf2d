* output stage, two copies of int5 per side for 0 db dc current gain
.subckt out_stage vdd vss a5p a5n outp outn vbp vbpc vcas vbb fingers=5
* the integrators' unit branch of five fingers, booster included; pmos sources matched so the ports carry signal current only
* junction areas come from the kit's finger formula

xps1p  h1p  vbp    vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpc1p  outp vbpc   h1p  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnu1p  outp g1p    t1p  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnb1p  g1p  t1p    s1p  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpl1p  g1p  vbb    vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xnl1p  t1p  vcas   s1p  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtr1p  s1p  a5p    vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}
xps2p  h2p  vbp    vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpc2p  outp vbpc   h2p  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnu2p  outp g2p    t2p  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnb2p  g2p  t2p    s2p  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpl2p  g2p  vbb    vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xnl2p  t2p  vcas   s2p  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtr2p  s2p  a5p    vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}

xps1n  h1n  vbp    vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpc1n  outn vbpc   h1n  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnu1n  outn g1n    t1n  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnb1n  g1n  t1n    s1n  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpl1n  g1n  vbb    vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xnl1n  t1n  vcas   s1n  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtr1n  s1n  a5n    vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}
xps2n  h2n  vbp    vdd  vdd sg13_lv_pmos w={fingers*3.2u} l=2u ng={fingers}
xpc2n  outn vbpc   h2n  vdd sg13_lv_pmos w={fingers*6.4u} l=2u ng={fingers}
xnu2n  outn g2n    t2n  vss sg13_lv_nmos w={fingers*0.8u} l=1u ng={fingers}
xnb2n  g2n  t2n    s2n  vss sg13_lv_nmos w={fingers*1u} l=1u ng={fingers}
xpl2n  g2n  vbb    vdd  vdd sg13_lv_pmos w={fingers*0.5u} l=4u ng={fingers}
xnl2n  t2n  vcas   s2n  vss sg13_lv_nmos w={fingers*2u} l=1u ng={fingers}
xtr2n  s2n  a5n    vss  vss sg13_lv_nmos w={fingers*0.4u} l=2u ng={fingers}

* estimated wire loads
xwp outp vss cparasitic c=40f
xwn outn vss cparasitic c=40f
.ends out_stage
