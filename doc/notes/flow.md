# Counter through the stock flow

fc_counter is taken from SystemVerilog to a routed, filled layout by the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform ihp-sg13g2). The design configuration is flow/config.mk and the constraints are flow/fc_counter.sdc. `make flow`, or the flow bench of the sign-off configuration, runs `tclsh flow/flow.tcl`, which empties build/flow, runs the flow there on two cores (NUM_CORES 2) and prints the worst slack of each corner and the violations after routing, as read from the flow's reports. Nothing is written into $FLOW_HOME, and no layout, database or report of the flow is kept in the repository.

## Constraints

| item | value |
|---|---|
| clk | 20 ns (50 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| derate | 0.95 early and 1.05 late, on cells and nets |
| start, rst_n | input delay at most 6.0 ns and at least 0.1 ns |
| code[10:0], done | output delay at most 6.0 ns and at least -0.1 ns |
| osc_in | at most 2.0 ns to the synchroniser, clock latency ignored, no hold check |
| drive and load | sg13g2_buf_4 on every input, 10 fF on every output |

start and the release of rst_n come from registers on clk elsewhere on the die, and code and done go to such registers, so rst_n is timed for recovery and removal. The port delays count from the mean clock arrival at the registers (at_mean_arrival from the sign-off command's SDC helpers in /opt/signoff/sdc.tcl). Before the clock tree exists they refer to the ideal clock. The flow reads the SDC again once the tree is built (flow/cts.tcl), where each delay gets the clock pin of the register nearest the mean arrival as its reference, and only then repairs setup and hold.

osc_in is the squared test oscillation, asynchronous to clk. Its input delay of 0 only names a clock, so that check_setup finds no unconstrained port or endpoint, and the maximum delay replaces the setup check.

## Flow settings

| variable | value | reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cells | the flow repairs at both corners instead of one |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repaired with margin at the fast corner |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/cts.tcl | constraints read again against the built tree before timing repair; COUNTER_SDC carries the path, because the flow has dropped SDC_FILE by then |
| DIE_AREA, CORE_AREA | 140 um square, core of 100 um, 20 um inside | the smallest core that the platform's power ring accepts |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| MAKE_TRACKS, FASTROUTE_TCL | pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 | the platform's tracks miss the cells' grid |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog source |
| OR_SEED | 1 | repeatable placement and routing |
| POST_FINAL_REPORT_TCL | flow/corners.tcl | slack of each corner |

## Figures

The flow's own final report gives the worst slack over both corners together. flow/corners.tcl runs at the end of the flow's final report, on the same extraction (SPEF from OpenRCX), and writes reports/ihp-sg13g2/fc_counter/base/6_finish_corners.rpt in the form of the flow's other reports. It holds check_setup and, for each corner, report_checks of the max and the min paths (one path for each path group: clk, asynchronous for recovery and removal, and path delay for osc_in).

| figure | read from |
|---|---|
| flow.setup_slack_slow_ns, flow.setup_slack_fast_ns | smallest slack of the max paths of the corner in 6_finish_corners.rpt |
| flow.hold_slack_slow_ns, flow.hold_slack_fast_ns | smallest slack of the min paths of the corner |
| flow.violations | the detailed router's violations in 5_route_drc.rpt, plus the nets of the last antenna check in logs/ihp-sg13g2/fc_counter/base/5_2_route.log |

flow/report.tcl fails, and so does the bench, on a missing report or log, a missing section, any line from check_setup, a path of another corner in a section, a path without its slack, a slack whose sign disagrees with its MET or VIOLATED, a line of the router report that is neither a violation nor its indented detail, a router report that disagrees with the router's last count in its log, or a route log without an antenna check. Its tests are in tests/flow.test.

## Results

`signoff sim signoff/lpf.toml flow --corner tt --samples 0 --out build/flow_sim`, 2026-12-24, 79 s (the flow alone took 70 to 80 s in three runs on two cores, other work on the machine being light), the same figures in each run:

| figure | slow | fast | limit |
|---|---|---|---|
| setup slack | 1.7199 ns | 1.8872 ns | at least 0 |
| hold slack | 0.2241 ns | 0.1210 ns | at least 0 |
| violations after routing | 0 | | at most 0 |

The setup figures are set by the 2.0 ns bound on osc_in. The clk paths have 12.38 ns of setup slack at the slow corner and the recovery of rst_n 12.06 ns. Synthesis gives 255 cells and the finished block has 300 (46 registers, 9 clock buffers and 2 clock inverters, 43 repair buffers, 14 of them for hold after the tree), at 50% utilisation of the core. The detailed router started from 95 violations and had none after its fourth iteration. Neither the global nor the detailed route had an antenna violation. The flow's metrics agree with the figures (worst setup 1.72 ns, worst hold 0.121 ns).

KLayout's DRC and LVS of this layout were not run. The flow's `make lvs` fails as installed, and sign-off does not judge the counter's layout.

## Problems met

**No slack for one corner.** report_worst_slack in this OpenROAD has no -corner option, since OpenSTA now groups corners into scenes. The report uses report_checks -scenes for each corner.

**Unconstrained synchroniser input.** With only its maximum delay, check_setup listed osc_in as an input without an input delay and the first synchroniser register as an unconstrained endpoint. The input delay against clk was added, and the maximum delay still sets the check.
