v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xlpf"
spice_sym_def=".include circuits/lpf.spice"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 60 120 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=outn dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=vctrl dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=iref dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=test_en dir=in}
B 5 117.5 57.5 122.5 62.5 {name=osc_out dir=out}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 5 -125 0 0 0.2 0.2 {}
T {vdd} 5 -77 0 0 0.15 0.15 {}
T {vss} 5 64 0 0 0.15 0.15 {}
T {inp} -95 -67 0 0 0.15 0.15 {}
T {inn} -95 -47 0 0 0.15 0.15 {}
T {vctrl} -95 -7 0 0 0.15 0.15 {}
T {iref} -95 13 0 0 0.15 0.15 {}
T {test_en} -95 53 0 0 0.15 0.15 {}
T {outp} 95 -67 0 1 0.15 0.15 {}
T {outn} 95 -47 0 1 0.15 0.15 {}
T {osc_out} 95 53 0 1 0.15 0.15 {}
