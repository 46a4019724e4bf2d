# Bad inputs and crossings

These runs stay outside CI. Their benches and corners are in benches/outside.toml, and `make recovery` and `make crossings` run them.

## Recovery from bad inputs

The recovery bench holds the filter at the 2.5 MHz setting with a 2 uA, 500 kHz tone, applies each bad input from 30 to 50 us, and compares the output with an undisturbed run on the same time grid. The figure is the time after the bad input ends until the output stays within 1% of the tone's peak of the undisturbed run. The limit is 50 us.

| bad input, 20 us long | first cut | this revision |
|---|---|---|
| vctrl at 0 V | 3.5 us | 8.5 us |
| vctrl at vdd | 0.8 us | 9.2 us |
| ten times the full-scale input (107 uA peak a side) | 4.4 us | 4.9 us |
| test_en raised | 3.1 us | 3.5 us |

Both columns are `make recovery` at tt on 2026-12-23, the first on the first whole-circuit revision and the second on the revision with the replica-pair map, the regulated stacks and the extracted int3. The slower return after a vctrl step comes from the bias loop and its step converter, which now carry 8 pF and 5 pF of compensation.

## Crossings

`make crossings` runs each block's shortest bench at three crossings that the specification's ranges allow beyond the sign-off corners: ff_hot_lv (ff, 1.08 V, 85 C, best-case passives), ss_hot_pb (ss, 1.08 V, 85 C, best-case passives) and ff_cold_pw (ff, 1.32 V, -40 C, worst-case passives). Slow and cold is the sign-off corner ss_cold. The figures below come from that run on 2026-12-23, with int3 extracted before its lead resistor was lengthened.

| figure | ff_hot_lv | ss_hot_pb | ff_cold_pw | row |
|---|---|---|---|---|
| lowest / highest cutoff | 0.391 / 3.72 MHz | 0.368 / 3.51 MHz | 0.343 / 3.40 MHz | met |
| int3 gain at the lowest / highest cutoff | 41.2 / 47.9 dB | 42.7 / 43.6 dB | 49.8 / 61.3 dB | met |
| start-up settling | 10.9 us | 12.0 us | 2.8 us | met |
| bias loop margin, vctrl 0.1 / 1.0 V | 51.3 / 102.7 deg | 77.0 / 107.9 deg | 74.4 / 47.9 deg | met |
| step-converter margin, vctrl 0.1 / 1.0 V | 91.7 / 70.6 deg | 87.7 / 72.1 deg | 72.5 / 39.6 deg | no row; listed |
| input common-mode margin, vctrl 0.1 / 1.0 V | 5.4 / 5.9 deg | 6.6 / 6.9 deg | 20.8 / 10.1 deg | pending, as at the sign-off corners |
| test oscillation against 0.634 fc, 500 kohm / open | -2.8 / -3.0% | -3.8 / -4.1% | -0.2 / -0.2% | met |
| a2 amplitude, 500 kohm / open | 122 / 139 mV | 102 / 118 mV | 101 / 114 mV | above 0.1 V; listed |

No block stopped working at a crossing. The step converter's margin at ff_cold_pw and vctrl = 1.0 V (39.6 deg) is below the 45 degrees that the locked bias rows ask of the main loop, and it is listed in the pending list.
