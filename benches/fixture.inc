* supply, reference, control and test inputs
vdd vdd 0 {vdd}
iref vdd iref 5u
vctl vctl 0 0.5
rctl vctl vctrl 1k
vtest test_en 0 0

.include benches/ports.inc
