v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supplies, reference and control} 60 -520 0 0 0.4 0.4 {}
C {devices/vsource.sym} 100 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l9 lab=0}
C {devices/isource.sym} 200 -400 0 0 {name=Iref value=5u}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l12 lab=iref}
C {devices/vsource.sym} 300 -400 0 0 {name=Vctl value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l14 lab=vctl}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l15 lab=0}
C {devices/res.sym} 400 -400 0 0 {name=Rctl value=1k m=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l17 lab=vctl}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l18 lab=vctrl}
C {devices/vsource.sym} 500 -400 0 0 {name=Vtest value=0 savecurrent=false}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l20 lab=test_en}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l21 lab=0}
T {mixer output, 500 kohm and 0.5 pF per side, common-mode current into each input} 60 -300 0 0 0.4 0.4 {}
C {devices/vsource.sym} 100 -200 0 0 {name=Vsrc value=0.6 savecurrent=false}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l24 lab=src}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l25 lab=0}
C {devices/res.sym} 200 -200 0 0 {name=Rsp value=500k m=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l27 lab=inp}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l28 lab=src}
C {devices/res.sym} 300 -200 0 0 {name=Rsn value=500k m=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l31 lab=src}
C {devices/capa.sym} 400 -200 0 0 {name=Csp value=0.5p m=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l34 lab=0}
C {devices/capa.sym} 500 -200 0 0 {name=Csn value=0.5p m=1}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l36 lab=inn}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l37 lab=0}
C {devices/isource.sym} 600 -200 0 0 {name=Icmp value=2u}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l39 lab=0}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l40 lab=inp}
C {devices/isource.sym} 700 -200 0 0 {name=Icmn value=2u}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l42 lab=0}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l43 lab=inn}
C {devices/isource.sym} 800 -200 0 0 {name=Iinp value="dc 0 ac 0.5"}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l45 lab=0}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l46 lab=inp}
C {devices/isource.sym} 900 -200 0 0 {name=Iinn value="dc 0 ac -0.5"}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l48 lab=0}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l49 lab=inn}
T {next-stage virtual grounds} 1060 -520 0 0 0.4 0.4 {}
C {devices/vsource.sym} 1100 -400 0 0 {name=Vlp value=0.55 savecurrent=false}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l52 lab=outp}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l53 lab=0}
C {devices/vsource.sym} 1200 -400 0 0 {name=Vln value=0.55 savecurrent=false}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l55 lab=outn}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l56 lab=0}
C {lpf.sym} 800 -700 0 0 {name=xlpf}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l59 lab=0}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l60 lab=inp}
C {devices/lab_pin.sym} 680 -740 0 0 {name=l61 lab=inn}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l62 lab=vctrl}
C {devices/lab_pin.sym} 680 -680 0 0 {name=l63 lab=iref}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l64 lab=test_en}
C {devices/lab_pin.sym} 920 -760 0 1 {name=l65 lab=outp}
C {devices/lab_pin.sym} 920 -740 0 1 {name=l66 lab=outn}
C {devices/lab_pin.sym} 920 -640 0 1 {name=l67 lab=osc_out}
