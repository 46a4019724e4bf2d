Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each finding below gives the failing case, its severity, the fix taken into the design, and the bench or run that covers it. The last column says whether that bench exists in this revision. Figures quoted come from ``signoff sim signoff/lpf.toml BENCH --corner tt`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - A single cascode on a triode device gives a branch gain of A_c VDS/(Vov - VDS), so int3 has 6 to 18 dB of DC gain at vctrl = 0.1 V, and the losses spoil ripple, attenuation and the test code at the 0.51 MHz setting.
     - high
     - Two stacked saturated cascodes on every NMOS branch. The measured intrinsic gain of the sg13_lv cascodes in weak inversion is 23 to 30, not 50, so the stack was rebuilt (rows 18 and 20 below and the note on the gain stack).
     - integ bench (gain_lo_db, gain_hi_db); channels bench at the 0.51 MHz setting
     - yes
   * - 2
     - With separate cascodes a 1 mV cascode offset is 5% of g at the 0.51 MHz setting, and eight mismatch samples fail ripple with high probability.
     - high
     - Diode and cross devices of each half share one cascode stack, so the loss cancels to beta matching.
     - channels bench, eight fixed seeds (ripple_*_mc, att_*_mc)
     - yes
   * - 3
     - Dynamic range at 2.5 MHz counted from every noise source is 54 to 57 dB.
     - high
     - Equal node swings by scaling, the 2.5 MHz setting near VDS = 0.6 Vov, long PMOS sources. The row stays unmet and out of reach after three recorded attempts (row 19 below and the note on the dynamic range).
     - dr bench
     - yes
   * - 4
     - g = beta VDS ignores the cascode's degeneration, so capacitors sized at g miss the top of the range.
     - medium
     - Capacitors sized from g_eff measured on the ladder at the 2.5 MHz setting.
     - tune bench (fc_max at every corner); power bench
     - yes
   * - 5
     - Headroom at 1.08 V, -40 C, ss: vref = 0.70 V leaves 30 mV of upward swing, and a five-transistor bias OTA cannot reach vcas.
     - high
     - Long triode devices (vref 0.59 V at ss_cold) and a PMOS-input folded-cascode OTA in the bias block.
     - dr bench at ss_cold; startup and loop benches
     - yes
   * - 6
     - The test oscillator at the 0.51 MHz setting needs 0.54 to 0.8 g of negative conductance, grows from round-off for 0.4 ms, and a counter without timeout hangs the bench.
     - high
     - negres of 1.6 times the worst loss or more, its tail from a beta multiplier over rppd so that it follows the linear loss over corners, one half enabled late as a kick, a counter with a timeout.
     - testcode bench; osc bench under mismatch; settle sweep outside the sign-off run
     - yes
   * - 7
     - The oscillation amplitude grows until a2 compresses, which moves the frequency by 7 to 15% over corners.
     - high
     - Defined test-mode loss (test cross device at 0.85, PMOS source and cascode included) and a tail-limited negres. The shift follows the excess of negative conductance over the loss, and the start-up margin of 1.6 at ss_hot leaves the most excess at the cold corners with the source open (see the note on the test-mode blocks).
     - testcode bench at the four corners; osc_amplitude sweep outside the sign-off run
     - yes
   * - 8
     - The source's 0.5 pF lowers the oscillation by 2.8% against 0.5% for the AC cutoff.
     - medium
     - Source capacitance and comparator input are counted in C1 and C2.
     - testcode bench fed from the specified source
     - yes
   * - 9
     - The ladder's common mode has the null (1, -1, 1, -1, 1), so the smallest common-mode conductance is 0.12 g.
     - medium
     - A common-mode load on int5, a diode and cross pair (0.5 g on the first ladder, 0.33 g on the ladder of 4, 6, 6, 6, 6 fingers), and one on int1.
     - loop benches; startup bench
     - yes
   * - 10
     - A large common-mode input current lifts a1 and pushes its sources out of saturation.
     - high
     - The interface allows 2 uA per side, and the trim range comes from iref.
     - tune and channels benches with 2 uA of common-mode current
     - yes
   * - 11
     - The input common-mode loop has its worst phase margin at vctrl = 0.1 V.
     - medium
     - The loop is judged at both ends of the control range with the whole ladder.
     - loops bench (cmfb_pm_lo, cmfb_pm_hi)
     - yes
   * - 12
     - Outputs at 0.85 V with vdd = 1.08 V leave the output PMOS sources 0.23 V.
     - medium
     - Load window 0.45 to 0.70 V.
     - channels bench at both ends of the load window
     - yes
   * - 13
     - A mixer that pushes 2 uA into a1 finds a trim with no range left, because the mirrored sources already supply the branches, and a bench that only pulls current misses it.
     - high
     - The port allows -2 to +2 uA. The trim has a standing current above 2 uA per side, balanced by a fixed sink derived from iref.
     - channels bench at both signs of the common-mode current
     - yes
   * - 14
     - A source of more than 500 kohm lowers the loss on a1, so the oscillation grows until the integrators compress and the code moves.
     - high
     - The defined loss dominates the source's, and negres is tail-limited. With the source open a2 reaches 135 mV at tt at 2.5 MHz and the oscillation runs 2.39% slow at ss_hot (osc bench, clean-clone sign-off run of 605fa5b, 2026-12-25). The 0.51 MHz case with the source open was not run on that circuit.
     - osc bench with 500 kohm and with 5 Mohm per side (osc_open row); osc_amplitude bench with the source open (`--at source=5meg`)
     - yes
   * - 15
     - An undefined start and done handshake lets a controller read an old code or miss a one-cycle done.
     - medium
     - start acts on its rising edge, synchronous to clk, clears done on the next clock and is ignored during a run. done and code hold until the next start.
     - counter testbench in tests/rtl (repeated measurement with start held high, done cleared one clock after a new start)
     - yes

Review after the first whole-circuit run
----------------------------------------

The revision that followed the first whole-circuit run (tuning map, gain stack, dynamic-range levers, test code, CI time) was reviewed in the same way by a reader who had no part in it, and each finding was checked against the run's own figures or the kit's files. The loop bench added one finding of its own (row 21).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 16
     - A VDS map that only raised its top would put vctrl = 1.0 V at 2.2 to 2.4 MHz on ss_hot, because the 2.5 MHz setting already needed 218 mV of VDS there.
     - high
     - The map no longer sets VDS. The bias loop locks the replica pair's g_eff to a reference current over a gate step set by vctrl, so the cutoff follows the step and the MIM corner, and the highest cutoff is held to at least 2.5 MHz at every corner (2.91 MHz at ss_hot).
     - tune bench (fc_max at every corner)
     - yes
   * - 17
     - A divider of rhigh above an rppd tap moves its ratio by +20% and -12% with the resistor corner, so the fast corner's bottom rises above 0.5 MHz.
     - high
     - The gate step comes from one resistor type (rhigh), driven from vctrl and returned through the same type, so the resistor corner cancels in the ratio.
     - tune bench (fc_min at every corner, res bcs at ff_cold); crossings outside CI with the passives at the other extreme
     - yes
   * - 18
     - The gain at the bottom of the range grows about as VDS^0.9, so a higher bottom and 2 um cascodes reach only about 26 dB at ss_hot, with the loss split between the PMOS and NMOS stacks.
     - high
     - The loss was split per side with 0 V sources, each step was budgeted from the measured slope, the PMOS source was widened and its cascode gate made to follow the branch current, and the upper NMOS cascode became a regulated cascode. int3 reaches 42.6 and 43.4 dB at ss_hot on the schematic (see the note on the gain stack).
     - integ bench at every corner, on the schematic in the filter's configuration and extracted in the int3 configuration
     - yes
   * - 19
     - At ss_hot, 1.08 V and 218 mV of VDS, a swing of 0.2 V per side leaves no room for both a saturated PMOS cascode and PMOS sources with half the gm per microamp.
     - high
     - The PMOS-source lever was tried and lost the top of the range (fc_max 2.15 MHz at tt), so it was not kept. The row stays unmet after three recorded attempts (see the note on dynamic range).
     - dr bench with its noise breakdown by device class and its THD at each amplitude
     - yes
   * - 20
     - Halving the third-order coefficient through a wider lower cascode adds excess phase against a ripple margin of 0.08 dB.
     - medium
     - The lower cascode went back to L = 1 um once the booster carried the gain, which halved the branch's excess phase, and each capacitor has a series rppd for 0.6 ns of lead. The wider-cascode lever was tried on the ripple and dynamic-range benches (see the note on dynamic range).
     - channels bench at every corner; dr bench
     - yes
   * - 21
     - With a1 held by its diode device alone, the ladder's common-mode null leaves the opened input common-mode loop with a right-half-plane pole. The loop gain crossed -180 degrees 3.4 dB above unity (7 degrees of margin at tt), and with the regulated cascodes the operating point at ff_cold converged only through ngspice's transient fallback.
     - high
     - A common-mode load on int1, the same diode and cross pair that int5 has, gives a1 its own common-mode conductance.
     - loops bench (cmfb_pm_lo, cmfb_pm_hi); the operating points of every bench at every corner
     - yes
   * - 22
     - Where Newton fails, ngspice's default transient fallback stops with "timestep too small" at tt and ff_cold, and at the top of the control range it ends before the bias loop has settled (vcas up to 68 mV short at ss_hot). A bench that falls back then reads a wrong cutoff or no figure at all, as the channels and testcode benches did in a clean-clone sign-off run.
     - high
     - Every bench sets the fallback to a 20 ns first step and 60 us, which matched the Newton solution within 0.24 mV at 76 control voltages and corners (see the note on the operating point). No circuit change removed the Newton failures themselves.
     - channels bench at ff_cold; every bench through `signoff run`
     - yes
   * - 23
     - The loops bench left the fixture's differential input drive on during its AC runs. With the extracted int3, whose halves carry unequal wiring capacitance, part of the filter's differential response reached the cut as common mode, and the input common-mode margins read 8 to 16 deg with what looked like a right-half-plane pole.
     - high
     - The loops deck sets the input drive to zero before its first AC run. The input common-mode margins with the extracted int3 are 52.2 deg or more at the four corners, with one 0 dB crossing each (see the note on the loops).
     - loops bench at every corner; unit test of the generated deck (tests/loops.test)
     - yes
   * - 24
     - With the stacked replica triode, the 20 ns transient fallback stopped with "timestep too small" at one control voltage of the channels search at ff_cold. It starts from a dead circuit with the reference current applied at once, and the iref node carried only the gate of the reference diode.
     - high
     - A 1.4 pF MIM capacitor from iref to vss in the bias block. The channels bench at ff_cold then fell back 17 times without a failure (see the note on the operating point).
     - channels bench at ff_cold; every bench through `signoff run`
     - yes
   * - 25
     - After a control step the bias loop takes 6 to 21 us to settle, and the testcode bench started the counter 3 us after its steps, so code_wcdma read 6.5% slow at tt and 12.9% slow at ss_hot.
     - high
     - The testcode bench runs its channels from the top of the range down, the first from its own operating point, and starts the later counts 10 us after each step. The settle bench takes a starting setting and prints the settling time after a step (see the note on the test-mode blocks).
     - testcode bench at every corner; settle bench with a starting setting (`make settle-step`)
     - yes
   * - 26
     - At the 2.5 MHz setting the oscillation needs 4 ignored edges at tt and ff_cold and 5 at ss_cold and ss_hot before its periods lie within 0.5% of the settled one, when start comes with test_en. The counter ignored two, which held only with start at least 2 us after test_en.
     - medium
     - The counter ignores five edges, so start may come with test_en. The testcode segments hold 15 edges, and its transient grew from 98.1 to 116.8 us.
     - counter testbench (tests/rtl); testcode bench at every corner; settle bench at the three settings (`make settle`)
     - yes
   * - 27
     - In the osc bench the operating point of the source-open transient started from the end of the first transient. At ff_cold, with the control voltage that a 1% search tolerance found, its fallback then stopped with "timestep too small" at inp, while the same operating point from a fresh circuit finished with first steps of 10, 20 and 30 ns.
     - high
     - The osc bench resets the circuit before the source-open transient. The search tolerance itself did not cause the stop, which follows the starting state (see the note on the operating point).
     - osc bench at ff_cold
     - yes
   * - 28
     - In the channels bench at ff_cold, the transient fallback of one load case's operating point stopped with "timestep too small" after the search and seven other load cases had run in the same circuit, and the clean-clone sign-off run lost every ripple and attenuation figure at that corner.
     - high
     - At 1.32 V a bench's first operating point goes straight to the 20 ns, 60 us transient fallback, which has finished at every point tried, while Newton and gmin stepping stay first at the other corners. A reset before each load case did not remove the stop and was taken out again; the later operating points now start from nodesets (row 29; see the note on the operating point).
     - channels bench at ff_cold; every bench through `signoff run`
     - yes
   * - 29
     - Newton never converged from a dead circuit, so every operating point took gmin stepping or the transient fallback, 5 to 80 s each, and they made up most of the sign-off run's 37 minutes (the channels bench about 5000 s of bench time over its twelve runs).
     - medium
     - Each bench keeps the nodes of an operating point as nodesets (parameters written by make from the schematic netlists) and moves them to each new control voltage in steps of at most 1.6 times, so later operating points converge by Newton in under a second. The channels bench at tt went from 380 to 116 s and at ff_cold from 972 to 131 s with the same figures (see the note on the operating point).
     - channels, osc, dr and power benches at tt and ff_cold; tests/nodesets.test; every bench through `signoff run`
     - yes
   * - 30
     - With int3 as its schematic the integ bench stops at ss_hot: the operating point at vctrl = 0.1 V fails Newton, gmin and source stepping, and the transient fallback stops at iref. The fallback run alone finishes, but the bench's 1e15 H servo inductors carry no current in a transient, so that operating point reads 1.5 dB less gain at the top of the range.
     - low
     - The int3 fixture gets nodesets of its own, and the integ bench and the model bench's block deck walk their operating points down from vctrl = 1.0 V, where a dead circuit converges by gmin stepping at every corner, keeping each one. With int3 as its schematic the bench now gives 42.63 and 49.66 dB at ss_hot, and the extracted figures did not move (see the note on the operating point).
     - `signoff sim signoff/lpf.toml integ --corner ss_hot --samples 0 --schematic`; integ bench at every corner; tests/nodesets.test
     - yes
   * - 31
     - op.inc gave the first operating point of every bench at ff_cold to the transient fallback alone, which sign-off notes as a node that may float, and the model bench's block deck took its operating point there with the servo open (+0.85 in place of +1.38% at the 0.51 MHz setting).
     - low
     - The first operating point of a bench is taken at vctrl = 1.0 V, where a dead circuit converges by gmin stepping at every corner, and moved from there to its goal. op.inc sets Newton first at every corner. The channels bench also walks its kept point through zero common-mode current to each sign, with the current as a fixture parameter that survives the resets, and the startup bench starts its transient from zero (uic) with no operating point at zero supply. channels at ff_cold kept its figures to four digits in 128 s against 204 s.
     - channels, tune, integ, model, startup, loops, osc and dr benches at ff_cold; channels at tt with three mismatch samples and at ss_cold; every bench through `signoff run`
     - yes

Review of the landed filter
---------------------------

With every row of the specification built, one reader reviewed the landed circuit, benches and notes, and a second reader reviewed the fourth revision of the plan that followed. Each finding was checked against the files or the run it names before the plan changed. Rows 32 to 43 follow the review's own order.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 32
     - The startup bench took each record's own last sample as the settled value, so a bias that never starts (vbp at the supply, nodes flat) read 0 us and passed. vbp and the step converter were not recorded.
     - high
     - Each case takes the operating point at its final sources in the same deck. Node pairs a2 to a5 must come within 10 mV of its vref, and a1, vcas, vbp and the step converter's output within 10 mV of their own values. Four cases: both ends of the range, iref 20 us after vdd, and test_en high. A record that never settles counts its whole length (see the note on loops and start-up).
     - startup bench at every corner; planted fault dead_bias (start-up pull-up's drain on vbp, caught with 50 us at every corner); tests/post.test
     - yes
   * - 33
     - The bias loop settles in about 21 us after an upward step at ss_hot, while the counter ignores five edges, and the testcode bench steps downward only.
     - high
     - Not built yet. The held test oscillation and a counter wait after start are later work, with a settle bench over all six steps.
     - not built yet (signoff/pending, testcode_step)
     - no
   * - 34
     - The integ bench loaded a3 with int3's own stacks only, while int2's and int4's output branches also drain into it in the ladder, so the node's loss in the filter is 17/8 of the bench's. The filter's DC gain drooped by 1.4 to 1.8 dB at the 0.51 MHz setting, while the ports table said 0 dB.
     - high
     - The integ bench adds int3 loaded by copies of int2 and int4 as lpf instantiates them, at both ends and at the 2.5 MHz setting it finds on the whole filter, held to 36 dB by rows of the project's own (loaded_lo, loaded_hi, loaded_wcdma). The PMOS cascode went to 6.4u/2u (row 41). The channels bench prints the DC gain at each setting, and the ports table states it.
     - integ bench at every corner and the crossings; tests/integ.test; channels bench (dcgain figures)
     - yes
   * - 35
     - The bias main loop had about 5 dB of DC gain at the top of the range on ss_hot, with vcas at 0.60 V at 1.08 V, so the cutoff there was set by an OTA near its limit.
     - medium
     - The OTA's output mirror drives vcas directly, without the series resistor that put the mirror in triode above 0.6 V. The loops bench prints the DC loop gain at both ends and at the 2.5 MHz setting, held to 34 dB by rows of the project's own (bias_gain_lo, bias_gain_hi, bias_gain_wcdma). The step converter runs at twice the current with half the resistance, and its margins are rows too (step_pm_lo, step_pm_hi).
     - loops bench at every corner and the crossings; tests/loops.test
     - yes
   * - 36
     - The model's unit loss at the 2.5 MHz setting pointed at a device near triode at ss_hot, and the gain rows sampled only the ends of the range.
     - medium
     - The integ bench adds the 2.5 MHz setting (gain_wcdma, loaded_wcdma). The headroom bench prints VDS over VDSAT of every unit device at the three settings, with the node at vref and at the offset that 1.08 V admits, and the note on the gain stack has its table.
     - integ bench; headroom bench outside CI (`make headroom`)
     - yes
   * - 37
     - The crossings ran tune, integ, startup, loops and osc but not the response bench, so ripple and attenuation were unknown at ff, 1.08 V, 85 C and at the passive crossings. On the ladder before this revision the channels bench gave 1.56 dB of ripple at the 2.5 MHz setting at ff, 1.08 V, 85 C.
     - medium
     - `make crossings` runs the channels bench too. On this revision every ripple and attenuation row holds at the three crossings (1.21 dB at the 2.5 MHz setting at ff, 1.08 V, 85 C), and the integ bench's missing operating point at ff_cold_pw is mended by seeding the fixture from the whole filter (see the note on bad inputs and crossings).
     - `make crossings`
     - yes
   * - 38
     - Dynamic range: the noise is spread evenly at about 0.5% a finger and the five nodes reach the 1% point together, so 60 dB within 1 mW is out of reach for this architecture at 1.08 V.
     - high
     - The row stays printed as unmet with out_of_reach in the lock. The power budget is spent on it: the ladder at 4, 6, 6, 6, 6 fingers and about 0.91 mW at tt, recorded as attempt 4 (see the note on the dynamic range).
     - dr bench at every corner; power bench
     - yes
   * - 39
     - A regulated PMOS cascode adds no headroom, and the loaded gain is short only at the lowest cutoff, where the PMOS side carries 89% of the loss in weak inversion.
     - high
     - Every unit PMOS cascode is 6.4u/2u a finger (twice W and L, same W/L), which raised the loaded gain at ss_hot from 36.2 to about 40 dB at the lowest cutoff. Its excess phase was taken on the ripple at ff_cold, and the lead resistor of the drawn int3 was retuned there.
     - loaded integ rows at every corner and the crossings; channels bench at ff_cold
     - yes
   * - 40
     - Drawn rows need an even finger count, and a unit-branch change and a scaling made apart would redraw int3 twice.
     - high
     - One even set, 4, 6, 6, 6, 6, chosen with the cascode on the schematic, and int3 redrawn once through its script at six fingers.
     - power bench; integ rows; the int3 configuration's DRC, LVS and extraction
     - yes
   * - 41
     - An amplitude loop settles in a fixed time, about five times more edges at 2.5 MHz than at 0.51 MHz, while the counter's watchdog and edge count allow 7 to 15 ignored edges.
     - high
     - Not built yet. The held test oscillation and the counter's wait come with it.
     - not built yet (signoff/pending, negres_amplitude)
     - no
   * - 42
     - Magic extracts one device a finger, so six drawn cells grow the circuit two to three times and the testcode transient with it.
     - high
     - Not built yet for the other cells. The CI time of each sign-off run is stated with its run.
     - not built yet (signoff/pending, ladder_drawn)
     - no
   * - 43
     - Drawing int3 cost 0.12 dB of ripple at tt after its lead resistor was retuned, and four more cells at that rate would take the ripple margin at ff_cold.
     - high
     - Not built yet for the other cells. int3 at six fingers was retuned at ff_cold and ss_hot with a 4u lead resistor (see the note on the int3 layout).
     - not built yet (signoff/pending, ladder_drawn); channels bench at every corner
     - partly
   * - 44
     - Mismatch leaves up to 71 mV on a1 in test mode at 0.51 MHz, and the oscillation dies on three of eight seeds.
     - high
     - Pair and linear loss on gates held by capacitors, preset at test_en.
     - osc_bt_mc, eight seeds
     - yes
   * - 45
     - At ff_cold under mismatch, a2 sits off zero beyond its swing (no code on one seed), and 0.51 MHz runs up to 9.9% slow.
     - high
     - osc_comp decides on a2's own mean, and negres's excess is halved.
     - osc_bt_mc_corners (pending)
     - yes
