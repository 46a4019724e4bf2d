.subckt osc_comp vdd vss a2p a2n test_en osc_out vref

* enables
xm1 enable_n test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, near minimum
xm2 enable_n test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic, twice the nmos

* followers on a2
* the high-pass alone would load each side of a2 with about 0.9 microsiemens and 0.3 pf, so followers drive it
xm22 vdd a2p follow_p vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, bootstrapped gate load of a few ff
xm23 vdd a2n follow_n vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches m22
xm24 follow_p vref follow_switch vss sg13_lv_nmos w=0.6u l=8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ about 0.3 iref
xm25 follow_n vref follow_switch vss sg13_lv_nmos w=0.6u l=8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches m24
xm26 follow_switch test_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch for both, drop well under 1 mv

* high-pass to the pair, about 0.7 us
* mismatch leaves a2 up to about 80 mv off zero in test mode at the 0.51 mhz setting, more than
* its swing at ff_cold, so the pair decides on a2 about its own mean
xc1 in_p follow_p cap_cmim w=26u l=26u $ about 1 pf, 100 times the gate side
xc2 in_n follow_n cap_cmim w=26u l=26u $ matches c1
xr1 in_p vref vss rhigh w=0.5u l=48u b=4 $ about 0.7 mohm, holds the gates at vref as a2's common mode was
xr2 in_n vref vss rhigh w=0.5u l=48u b=4 $ matches r1

* input stage
xm3 mirror in_p tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small gate load on the high-pass
xm4 first in_n tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m3
xm5 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ moderate inversion, mirror pole far above 2 mhz
xm6 first mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches m5
xm7 tail vref tail_switch vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about half an iref
xm8 tail_switch test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, drop well under 1 mv
xm9 first test_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the second stage off

* second stage
xm10 second first vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers m11 within a few tens of mv of drive
xm11 second vref load_switch vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about half an iref
xm12 load_switch test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches m8
xm13 second enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the output low

* gated output
xm14 gate_p second vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nor, stacked pmos doubled
xm15 gated enable_n gate_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nor, stacked pmos doubled
xm16 gated second vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ nor, near minimum
xm17 gated enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ nor, near minimum
xm18 buffer gated vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, near minimum
xm19 buffer gated vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic, twice the nmos
xm20 osc_out buffer vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives about 10 ff with sub-ns edges
xm21 osc_out buffer vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice m20
.ends osc_comp
