The int3 core (integ_c3 with its MIM capacitor and lead resistor) is drawn by layout/integ_c3.tcl, a Magic script that runs in batch with the kit's Magic set-up. It places the kit's own generated devices (sg13g2::sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd), draws its own stubs, buses and risers, and writes build/layout/integ_c3.mag with its device cells and build/layout/integ_c3.gds. `make layout` runs it in a few seconds, and `make test` runs it before sign-off. `make layout-png` redraws doc/integ_c3_layout.png from the GDS with KLayout in batch, since Magic's own pnm plot paints nothing without a display.

Every size is a variable at the top of the script: the finger width and length of each of the eight device types, the fingers of a unit branch, the side of the whole capacitor and the resistor's width and length. The schematic (circuits/integ_c3.spice) must carry the same sizes, and its default parameters are the ones drawn.

The core is a grid of columns. Each column is one finger of one whole branch, stacked in eight rows from the triode device at the bottom to the PMOS switch at the top, so each stack sits directly above its triode finger. The diode and cross branches have two fingers of every device for each unit finger of the output branches, and they take twice as many columns. The rows, from the bottom:

| row | device | finger W/L (um) | drain, gate, source | gate contacts |
|---|---|---|---|---|
| triode | sg13_lv_nmos | 0.4 / 2.0 | s, ap or an, vss | below |
| booster | sg13_lv_nmos | 1.0 / 1.0 | g, t, s | above |
| lower cascode | sg13_lv_nmos | 2.0 / 1.0 | t, vcas or vcas_n, s | below |
| upper cascode | sg13_lv_nmos | 0.8 / 1.0 | output, g, t | above |
| PMOS cascode | sg13_lv_pmos | 6.4 / 2.0 | output, vbpc, h | below |
| PMOS source | sg13_lv_pmos | 3.2 / 2.0 | h, vbp or vbp_n, vdd | above |
| booster load | sg13_lv_pmos | 0.5 / 4.0 | g, vbb, vdd (k in branch 1) | below |
| switch | sg13_lv_pmos | 0.5 / 1.0 | k, vbp_n, vdd | above |

The switch row holds fingers only in the columns of output branch 1 and its end dummies; the other columns are empty there. The booster sits under the lower cascode rather than next to the upper one, because its source (s) then shares a channel with the triode and its gate (t) with the lower cascode's gate, which leaves 19 buses in the widest channel; next to the upper cascode it would leave 25.

Every finger is its own single-finger cell, so all fingers of a row are the same cell in the same orientation. Between the rows lie channels of Metal2 buses, 0.3 um wide at a 1.2 um pitch, one for each net that the rows on either side bring into it. Each terminal reaches its bus in a Metal1 stub with one Via1. Where a stub from below and a stub of another net from above share a position, the lower stub's bus is placed lower in the channel, so the two never overlap. Nets on more than one channel and the capacitor nodes ap and an have Metal3 risers; the 27 risers stand one a column from the second column on.

The capacitor is four quarters of side cap_side/2 in a row above the transistors, with the top plates on ap, lead, lead and ap. Each quarter's bottom plate reaches a Metal4 line for its node in a Metal5 tab, and its top plate in a TopMetal1 tab down to a TopVia1 pad clear of the bottom plate. The rppd resistor (2 um by 4 um, no guard ring, 'bar 0') stands between the top channel and the Metal4 lines, on the an riser: its lower end takes that riser through a Via2, and its upper end a Metal3 strap up to the lead line.

Substrate taps and NWell taps stand in tap columns at both ends of every row and after every four branch columns, within the 20 um that latch-up rules LU.a and LU.b allow at the 5.8 um pitch. One NWell covers all four PMOS rows. The pitch is set by the 4 um booster load.

With six fingers a unit branch and a 58.5 um capacitor the core is 58329 um2 (sign-off run of f4286b0 on the int3 configuration, 2026-12-24), with 63 columns. The script drew the six-finger core with the 6.4u/2u PMOS cascode from its size variables alone, and it passed DRC and LVS on the first run.

| port | layer | place |
|---|---|---|
| vss | Metal2 | bus under the triode row |
| ap, an | Metal2 | triode gate buses |
| vcas, vcas_n | Metal2 | buses between the booster and lower cascode rows |
| o1p, o1n, o2p, o2n | Metal2 | buses between the lower and upper cascode rows |
| vbpc, vdd | Metal2 | buses between the NMOS and PMOS cascode rows |
| vbp, vbp_n, vbb | Metal2 | buses between the PMOS source and load rows |

Every port label sits at the left end of its bus.

The triode columns are in common centroid along the row. The left half takes the eight triode devices in turn, alternating between the two halves of the pair, each for half its fingers, and the right half is its mirror image. Every triode device, and with them both halves of the pair, therefore has its centroid at the centre of the row. All fingers have their drain on the same side, so the current runs the same way in every finger. A dummy column with every terminal on the rail ends each row on both sides. The capacitor quarters are in the order ABBA, so ap and lead each carry the top plate of two quarters and the bottom plate of the other two.

Magic's extraction (capacitance only) gives 3054 fF of wiring capacitance in all at six fingers (2051 fF at four). The node figures below were taken at four fingers and were not taken again. The integrating nodes carry 185.3 fF (ap) and 102.3 fF (an), and lead 65.1 fF. To vss they have 88.2, 56.4 and 27.7 fF, so ap has about as much to vss as an and lead together. Between ap and an lie 14.8 fF, and 37.1 fF between ap and lead, across the resistor. ap also has 13.1 fF to tdp and 12.3 fF to hdn, which an does not match: in the channel over the lower cascodes its bus lies between tdp and vss and an's between vss and the channel's edge, and in the channel over the PMOS cascodes no balanced place meets the stub rule. Each output node (o1p and the like) carries about 76 fF, half of it to the t and h nodes of its own branch and of one other, and each booster gate node about 110 fF.

These design failures came up while the core was drawn, each with its fix.

Drawing into a generated cell. The first script loaded each generated device cell to read its terminals, then created the top cell, and a device cell stayed the edit cell, so every paint failed with "The box isn't in a window on the edit cell". All cells are now generated first and the top cell is loaded last.

Vias without a cut. Terminal centres fall on a 2.5 nm half grid, and vias snapped edge by edge came out 0.195 um wide, with no cut in Magic's GDS. Each via's centre is now snapped before its edges.

Two vias on one bus (V1.b). Drains of two rows that land on the same bus 0.25 um apart had vias 0.06 um apart. A stub that lands within 0.6 um of another on the same bus now joins it in Metal1.

NWell tap enclosure (NW.e). The NWell taps at the row ends came within 0.24 um of the well edge. The well extends 0.4 um beyond the PMOS rows.

Capacitor generator limit. The kit's cap_cmim generator draws at most 30 um a side, so the capacitor is four quarters.

Overlapping stubs. With the buses in alphabetical order a stub from above could run past a bus from below and short it. The bus order is derived from the stubs.

Resistor without EXTBlock. Magic writes rppd without its EXTBlock layer (111/0), so the sign-off's LVS found no resistor, and lead and an were one net less than the schematic's. The script now writes the generated rppd cell to GDS, adds the EXTBlock with layout/extblock.py (KLayout's Python module), and reads the result back after `gds readonly true`, so Magic copies that cell's GDS as it is.

EXTBlock over the resistor heads only. The first extblock.py grew the poly layer (5/0) alone, which in Magic's GDS covers only the contact heads, not the body (128/0). Magic read back two 1 um wide resistors at the body's edges, each with both ends on one net. The EXTBlock is now grown from poly and body together.

Latch-up spacing (LU.a, LU.b). The 3.2 um PMOS fingers and the 4 um booster load widened the pitch from 3.8 to 5.8 um, and with tap columns every eight branch columns 40 points of the NMOS rows and 32 of the PMOS rows lay more than 20 um from a tap. Tap columns now follow every four branch columns.

Gain bench without the bias block. The integ bench includes the bias schematic, which the configuration of int3 alone needs, since the bias block is no cell there. The include was lost from benches/integ.sp, and every gain run stopped with "unknown subckt ... bias". It is back.

Unbalanced integrating nodes. The bus order took only the first place between complementary nets, and fell back to the stub order when that place broke the stub rule. In the channel over the lower cascodes an then lay between tdn and tdp, with 29.0 and 28.4 fF to them (0.7 um pitch), and ap between tdp and vss. The script now tries every balanced place, with ap or an first, and there the two now lie around vss; an's couplings to the t nodes are gone and, at the 0.7 um bus pitch of the time, its capacitance to vss rose from 56.0 to 85.1 fF.

Ripple at the 2.5 MHz setting with the extracted core. With the buses at a 0.7 um pitch, the extracted int3 in the ladder gave 1.59 dB of ripple at the 2.5 MHz setting at ss_hot (channels bench), over the 1.5 dB limit, against 1.11 dB with the schematic int3, and 1.06 against 0.88 dB at the 0.87 MHz setting. Scratch runs of the same bench found the cause in the coupling between neighbouring buses, about 28 fF for each pair along the 249 um width, which tied every output and integrating node to the t and h nodes of its own and of other branches. The extracted netlist without its wiring capacitance gave 1.11 dB, and with only the output nodes' couplings removed 1.33 dB; the same wiring as capacitance to vss alone (on the booster gates, the integrating nodes or the outputs) gave 0.97 to 1.09 dB. The buses are now at a 1.2 um pitch, which halves those couplings and gives 1.02 dB (a 1.6 um pitch gave 0.92 dB), for 32% more area.

Peaking at the 2.5 MHz setting at tt. With that layout the channels bench at tt gave 1.46 dB of ripple at the 2.5 MHz setting against 0.97 dB with the schematic int3, because the response rose 0.59 dB above its DC value at 2.24 MHz instead of 0.07 dB, while ss_hot stayed at 1.01 dB. A shorter lead resistor made it worse (1.54 dB at 0.6 um) and a longer one better (1.34 dB at 1.8 um, 1.21 dB at 2.6 um, 1.11 dB at 3.2 um), so the drawn core adds excess phase lag, which a longer lead resistor offsets. The resistor is now 3.2 um long (`channels --corner tt` and ff_cold, 2026-12-23, 1.23 dB at ff_cold), in the script and in the schematic, and the tables below are from the 1.09 um layout.

`signoff run signoff/integ.toml` on 2026-12-23, on revision c4ac35d, whose layout this note describes, gave SIGNOFF PASS:

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run) |
| lvs | 51 devices and 14 ports match (after parallel devices are merged) |
| pex | 2051 fF of wiring, capacitance only |
| faults | cross_gate caught by lvs |
| area | 36954 um2 |

The gain rows, from the integ bench on the extracted core at each corner in the same run:

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| integ_gain_lo | at least 36 dB | 47.30 dB | 46.25 dB | 42.63 dB | 49.85 dB |
| integ_gain_hi | at least 36 dB | 57.84 dB | 55.97 dB | 43.36 dB | 61.26 dB |

With the extracted core in the ladder, on the same revision and date (the schematic column of the channels row from the same command with `--schematic`):

| command | figure | extracted int3 | schematic |
|---|---|---|---|
| `signoff sim signoff/lpf.toml tune --corner tt --samples 0` | fc_min, fc_max | 0.353, 3.556 MHz | 0.360, 3.60 MHz (bias note) |
| `signoff sim signoff/lpf.toml channels --corner ss_hot --samples 0` | ripple at 0.51, 0.87, 2.5 MHz | 0.73, 0.85, 1.02 dB | 0.81, 0.88, 1.11 dB |
| same | attenuation at 0.51, 0.87, 2.5 MHz | 44.8, 45.5, 46.3 dB | 44.7, 45.5, 45.9 dB |

tests/faults/cross_gate.patch changes one entry of the column order so that the n half's cross triode fingers have their gates on an instead of ap. `signoff run signoff/integ.toml --only faults` applies it, remakes the layout with `make layout`, and LVS must fail.

The unit branch's finger count must stay even, since the triode row is mirrored finger by finger. ap still couples to tdp and hdn where an has no match, and the buses of a channel still run the whole width even for nets that use only part of it.

Lead resistor at six fingers. The lead resistor was set on the extracted six-finger core with the channels bench at ff_cold, then checked at ss_hot and tt (`signoff sim signoff/lpf.toml channels --samples 0` on scratch copies with the length changed in the script and the schematic together, 2026-12-24). The schematic core gives 0.90, 0.98 and 1.02 dB at ff_cold and 1.32 dB at the 2.5 MHz setting at ss_hot.

| lead length | ff_cold, 0.51 / 0.87 / 2.5 MHz | ss_hot, 2.5 MHz |
|---|---|---|
| 1.6 um | 0.91 / 1.14 / 1.36 dB | not run |
| 2.05 um (the four-finger time constant) | 0.90 / 1.11 / 1.27 dB | not run |
| 2.6 um | 0.88 / 1.08 / 1.16 dB | not run |
| 3.2 um | 0.85 / 1.04 / 1.05 dB | not run |
| 4.0 um, kept | 0.83 / 0.98 / 0.94 dB | 1.18 dB |
| 5.0 um | not run | 1.28 dB |

With 4 um the sign-off run of f4286b0 gives 0.79, 0.91 and 0.92 dB at tt, and its worst, 1.17 dB, at ss_hot at the 2.5 MHz setting.
