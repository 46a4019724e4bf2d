# Bias block design notes

The figures below come from DC and loop-gain runs of the bias block alone, with the gate load of 40 branches and one unit branch held at vref, at the four corners. Those runs were made before the replica was split into five fingers and are not kept as a bench in the repository.

## Map offset
The map needs a negative offset (12 mV at vctrl = 0.1 V). A current sink on the divider tap cannot work, because the tap sits near 30 mV and no sink stays saturated there. The offset is made inside the bias OTA instead. The two input devices have separate tails (three units on the target side, one on the sense side), and their sources are joined by an rppd resistor. The 1.25 uA difference crosses that resistor and sets about 15 mV between the inputs, independent of the input gm.

## Level shift
A diode level shift (NMOS diode in the output leg) gave 0.24 V at tt but 0.36 V at ss and -40 C, which pushed vcas2 into the supply at 1.08 V and clipped the map at vctrl = 1.0 V. The shift is now the output leg current (about 4 uA) through an rppd resistor, which spreads only with the resistor corner (0.22 to 0.25 V).

## Output leg headroom
With a cascoded PMOS load the output leg could not reach the vcas2 needed at ss (about 0.95 V at 1.08 V). The load is now a simple long-channel mirror, so vcas2 can rise to about vdd - 0.13 V. The OTA gain is lower as a result (see below).

## Map top
A top of 0.3 V leaves no headroom for both NMOS cascodes under a node at vref, and the triode gm is already within 5 % of its plateau at 0.25 V. The map is therefore VDS = (3/11) vctrl - 15 mV, which gives 257 mV at vctrl = 1.0 V.

## Folding sink ratio
The NMOS folding sinks at L = 2u carried 2.7 times their diode current instead of 2 times (drain-induced barrier lowering in weak inversion). The diode, sinks and the vbpc sink now use L = 4u.

## Loop stability
Near the top of the map the replica cascodes leave saturation (the replica node is vbp, about 0.36 to 0.52 V), and the vbp node pole enters the loop. The phase margin was 40 degrees at tt. A 3 pF cap_cmim on vcas and a 1 pF cap_cmim across the shift resistor give at least 60 degrees at every corner.

## Known limits
- At ss and 85 C the replica lower cascode is in triode at vctrl = 1.0 V, so a unit branch NMOS stack carries 5 % more than the replica.
- At the bottom of the range vcas falls to 0.20 to 0.24 V and the OTA folding devices lose saturation, so VDS is 13.8 to 14.8 mV instead of 12.2 mV (10.7 mV at ss and -40 C).
- At ss the OTA output saturates at vctrl = 1.0 V, so VDS ends at 247 to 249 mV.
