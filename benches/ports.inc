* mixer output, 500 kohm and 0.5 pf per side, common-mode current pushed into each input
.param icm=2u
vsrc src 0 0.6
rsp inp src 500k
rsn inn src 500k
csp inp 0 0.5p
csn inn 0 0.5p
icmp 0 inp {icm}
icmn 0 inn {icm}
iinp 0 inp dc 0 ac 0.5 sin(0 0 500k)
iinn 0 inn dc 0 ac -0.5 sin(0 0 500k)

* next stage virtual grounds, output current sensed as voltage for .noise
vlp outp 0 0.55
vln outn 0 0.55
hsp senp 0 vlp 1
hsn senn 0 vln 1

xlpf vdd 0 inp inn outp outn vctrl iref test_en osc_out lpf
