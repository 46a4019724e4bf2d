# xschem view

The filter has an xschem symbol, xschem/lpf.sym, whose spice_sym_def includes circuits/lpf.spice. The hand-written netlist therefore stays the only description of the circuit, and xschem takes the symbol's pin order from the .subckt line of that file. The testbench xschem/lpf_tb.sch places the symbol as xlpf with the source, load and supplies of the benches' fixture.

| element | connection | value |
|---|---|---|
| Vdd | vdd | {vdd} from the corner (1.2 V at tt) |
| Iref | into iref from vdd | 5 uA |
| Vctl, Rctl | vctrl through 1 kohm | 0.5 V |
| Vtest | test_en | 0 V |
| Vsrc, Rsp, Rsn | 500 kohm from each input to a 0.6 V source | mixer output resistance |
| Csp, Csn | each input to ground | 0.5 pF |
| Icmp, Icmn | into each input | 2 uA common-mode current |
| Iinp, Iinn | into each input | AC 0.5 and -0.5 |
| Vlp, Vln | outp and outn | 0.55 V, the next stage's virtual grounds |

xschem is started from the repository root with the kit's xschemrc, PDK=ihp-sg13g2 (the machines set PDK to sky130A, and the kit's xschemrc takes its model path and scripts from it) and XSCHEM_USER_LIBRARY_PATH pointing at xschem/. The include path circuits/lpf.spice is relative to the root, both for xschem reading the pin order and for ngspice.

    mkdir -p ~/.xschem
    PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$PWD/xschem xschem -n -s -q -x \
        --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc -o build/xschem -N lpf_tb.spice xschem/lpf_tb.sch

## Check

The xschem bench of the sign-off configuration (`make schematic` alone) runs xschem/check.tcl at tt. It netlists the testbench in batch mode and requires the netlist to hold the xlpf instance line and the include of circuits/lpf.spice, so that a symbol netlisted as anything else fails. It then runs two decks with the same analysis: the xschem netlist, and a plain deck of circuits/lpf.spice with benches/fixture.inc. Each takes its operating point through benches/op_move.inc, from the kept point at vctrl = 1.0 V down to 0.5 V, runs `ac dec 100 1k 50meg` and writes the gain of i(vlp) - i(vln). The cutoff is the benches' -3 dB point. The bench fails if xschem or either ngspice run fails or a cutoff is missing, and the row xschem_view holds the difference of the two cutoffs to within 0.1%. Its unit tests are in tests/xschem.test, which also netlists the testbench.

## Results

`signoff sim signoff/lpf.toml xschem --corner tt --samples 0 --out build/xschem`, 2026-12-24, 121 s including the extraction of int3, schematics elsewhere:

| deck | cutoff at vctrl = 0.5 V |
|---|---|
| xschem testbench | 0.65777 MHz |
| plain deck | 0.65777 MHz |
| difference | 3.0e-5 % (limit 0.1%) |

In both decks Newton, gmin and source stepping failed and the transient operating point of benches/op.inc found the solution. With the operating point moved down from 1.0 V (note on the operating point) both decks converge by Newton, and the same command gave 0.65774 MHz for both and a difference of 4.9e-9% in 34 s (2026-12-24).

## Problems met

**Missing symbol.** A testbench whose filter symbol can't be found makes xschem exit with an error in batch mode, which the check reports. A symbol that is found but netlists wrongly would pass xschem, so the check reads the netlist as well.

**HOME.** xschem can exit with an error and no netlist where HOME has no .xschem folder, so the check makes that folder first.
