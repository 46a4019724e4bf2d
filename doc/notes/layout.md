# int3 core layout

The int3 core (integ_c3 with its MIM capacitor) is drawn by layout/integ_c3.tcl, a Magic script that runs in batch with the kit's Magic set-up. It places the kit's own generated devices (sg13g2::sg13_lv_nmos, sg13_lv_pmos and cap_cmim), draws its own stubs, buses and risers, and writes build/layout/integ_c3.mag with its device cells and build/layout/integ_c3.gds. `make layout` runs it in under a second, and `make test` runs it before sign-off. `make layout-png` redraws doc/integ_c3_layout.png from the GDS with KLayout in batch, since Magic's own pnm plot paints nothing without a display.

Every size is a variable at the top of the script: the finger width and length of each of the five device types, the fingers of a unit branch, and the side of the whole capacitor. The schematic (circuits/integ_c3.spice) must carry the same sizes, and its default parameters are the ones drawn.

## Floorplan

The core is a grid of columns. Each column is one finger of one whole branch, stacked in five rows from the triode device at the bottom to the PMOS source at the top, so each cascode stack sits directly above its triode finger. The diode and cross branches have two fingers of every device for each unit finger of the output branches, and they take twice as many columns.

| row | device | finger W/L (um) | gate contacts | drain and source stubs |
|---|---|---|---|---|
| triode | sg13_lv_nmos | 0.4 / 2.0 | below | above |
| lower cascode | sg13_lv_nmos | 2.0 / 1.0 | above | below |
| upper cascode | sg13_lv_nmos | 0.8 / 1.0 | below | above |
| PMOS cascode | sg13_lv_pmos | 1.6 / 0.5 | above | below |
| PMOS source | sg13_lv_pmos | 1.6 / 2.0 | below | above |

Every finger is its own single-finger cell, so all fingers of a row are the same cell in the same orientation. Between the rows lie channels of Metal2 buses, one for each net that the rows on either side bring into it. Each terminal reaches its bus in a Metal1 stub with one Via1. Where a stub from below and a stub of another net from above share a position, the lower stub's bus is placed lower in the channel, so the two never overlap. Nets on more than one channel (vss, vdd, the t and h nodes) and the capacitor nodes ap and an have Metal3 risers.

The capacitor is four quarters of side cap_side/2 in a row above the transistors, with the top plates on ap, an, an and ap. Each quarter's bottom plate reaches a Metal4 line for its node in a Metal5 tab, and its top plate in a TopMetal1 tab down to a TopVia1 pad clear of the bottom plate. The schematic carries the same four quarters.

Substrate taps and NWell taps stand in tap columns at both ends of every row and after every eight branch columns, within the 20 um that latch-up rule LU.a allows. One NWell covers both PMOS rows.

With four fingers a unit branch and a 47.8 um capacitor the core is 148.2 um by 79.3 um (11754 um2), with 39 columns at a pitch of 3.8 um.

| port | layer | place |
|---|---|---|
| vss | Metal2 | bus under the triode row |
| ap, an | Metal2 | triode gate buses |
| vcas, vcas_n, vcas2 | Metal2 | buses between the cascode rows |
| o1p, o1n, o2p, o2n, vdd | Metal2 | buses between the NMOS and PMOS cascode rows |
| vbpc, vbp, vbp_n | Metal2 | buses between the PMOS rows |

Every port label sits at the left end of its bus.

## Matching

The triode columns are in common centroid along the row. The left half takes the eight triode devices in turn, alternating between the two halves of the pair, each for half its fingers, and the right half is its mirror image. Every triode device, and with them both halves of the pair, therefore has its centroid at the centre of the row. All fingers have their drain on the same side, so the current runs the same way in every triode finger. A dummy column with every terminal on the rail ends each row on both sides.

The capacitor quarters are in the order ABBA. Each node carries the top plate of two quarters and the bottom plate of the other two, so both see the same bottom-plate load.

In the channels that hold the buses of ap and an, the two lie side by side between a net and its complement (o1n and o1p), or around vss, so each couples to the mirror image of what the other couples to.

## Extracted parasitics

Magic's extraction (capacitance only) gives 1269 fF of wiring capacitance in all. The integrating nodes carry 149.3 fF (ap) and 145.6 fF (an) in all, of which 45.7 fF lies between them, 68.8 and 65.8 fF to vss, and 16.9 and 16.8 fF to o1n and o1p. The schematic's estimate was 30 fF from each node to vss.

## Design failures

### Drawing into a generated cell
The first script loaded each generated device cell to read its terminals, then created the top cell and called edit, and generated the capacitor later. A device cell stayed the edit cell, and every paint and placement failed with "The box isn't in a window on the edit cell". All cells, the capacitor too, are now generated first, and the top cell is loaded last, which makes it the edit cell.

### Vias without a cut
Terminal centres read from the generated cells fall on a 2.5 nm half grid. Snapped edge by edge, some vias came out 0.195 um wide, and Magic writes no 0.19 um cut into a via with less than its 5 nm border. Many stubs were open, and LVS found 159 nets instead of 32. Each via's centre is now snapped before its edges.

### Two vias on one bus (V1.b)
The drains of the upper NMOS cascode and the PMOS cascode of a column land on the same output bus 0.25 um apart, and their vias were 0.06 um apart. A stub that lands within 0.6 um of another on the same bus now joins it in Metal1 and has no via of its own.

### NWell tap enclosure (NW.e)
The NWell followed the PMOS cells' own wells, and the NWell taps at the row ends came within 0.24 um of its edge. The well now extends 0.4 um beyond both PMOS rows.

### Capacitor generator limit
The kit's cap_cmim generator draws at most 30 um a side, so neither one 47.8 um square nor two halves of 33.8 um can be drawn. The capacitor is four quarters, which also gives the ABBA order.

### Overlapping stubs with longer cascodes
A trial in a scratch copy, with both NMOS cascodes at L = 2 um, the PMOS cascode at L = 1 um and a 52 um capacitor, put the triode source and the lower cascode source at the same position. With the buses in alphabetical order the vss stub ran past the sdp stub and shorted it, and LVS failed. The bus order is now derived from the stubs, as described under Floorplan. The same trial then passed DRC and LVS, and so did one with six fingers a unit branch and 3 um lower cascodes.

### Gain bench without the bias block
In the configuration of int3 alone the gain bench stopped with "unknown subckt: bias", as the bias block is no cell there. The deck now includes the bias schematic, and the ladder's configuration supplies its own and drops the deck's copy.

### Unbalanced integrating nodes
With the buses ordered by the stub rule alone, ap lay between an and o1n in the channel under the PMOS cascodes, and carried 160 fF against 137 fF on an, with 16.8 fF to o1n and no matching load on an. The balanced order above brought the two within 4 fF of each other.

## Sign-off result

`signoff run signoff/integ.toml` on 2026-12-23, on the revision that carries this note, gave SIGNOFF OPEN, with only the gain rows open.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run) |
| lvs | 36 devices and 14 ports match (after parallel devices are merged) |
| pex | 1269 fF of wiring, capacitance only |
| faults | cross_gate caught by lvs |
| area | 11754 um2 |

The gain rows, from the integ bench on the extracted core at each corner:

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| integ_gain_lo | at least 36 dB | 25.10 dB | 27.99 dB | 15.81 dB | 30.12 dB |
| integ_gain_hi | at least 36 dB | 45.95 dB | 48.32 dB | 30.02 dB | 51.49 dB |

The schematic gives 25.10 and 45.95 dB at tt (`signoff sim signoff/integ.toml integ --corner tt --schematic`), so the layout costs no DC gain.

With the extracted core in the ladder, `signoff sim signoff/lpf.toml tune --corner tt` gave cutoffs of 0.0753 MHz at vctrl = 0.1 V and 4.83 MHz at vctrl = 1.0 V (4.91 MHz on the schematic with estimated wire loads), and `signoff sim signoff/lpf.toml integ --corner tt` gave 25.10 and 45.95 dB.

## Planted fault

tests/faults/cross_gate.patch changes one entry of the column order so that the n half's cross triode fingers have their gates on an instead of ap. `signoff run signoff/integ.toml --only faults` applies it, remakes the layout with `make layout`, and LVS must fail.

## Open points

- A regulated-cascode booster per branch needs a row of its own in the script's row table and its nets in column_nets.
- The unit branch's finger count must stay even, since the triode row is mirrored finger by finger.
- The M4 capacitor lines leave 3 fF more on ap than on an to vss.
