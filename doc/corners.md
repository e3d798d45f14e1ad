# Crossed corners

The four locked corners put slow devices with low supply and weak passives, and fast devices with high supply and strong passives. The specification's ranges allow other crossings, so each block's shortest bench was run once, outside CI, at the four corners below. You can repeat a run with `make crossed BENCH=NAME`, which uses studies/crossed.toml.

| corner | devices | supply | temperature | rppd and cap_cmim |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -20 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_bcs_cold | ss | 1.08 V | -20 C | bcs |
| fast_wcs_cold | ff | 1.32 V | -20 C | wcs |

Every figure below is from the schematic of its block, except the switch core's, which is from its extracted layout, and the start-up figures, which come from the whole block with the drawn core and buffers extracted. The locked corners are shown beside them for comparison where the same bench was run there.

## Results

| block | bench and figure | limit | slow_cold_high | fast_hot_low | slow_bcs_cold | fast_wcs_cold |
|---|---|---|---|---|---|---|
| opamp (TIA) | `tia_ac` f3db_mhz, 888 / 1210 ohm source | 0.9 to 1.8 MHz | 1.055 / 1.061 | 1.586 / 1.586 | 1.569 / 1.577 | 1.058 / 1.063 |
| lo_buffer | `lo_windows` window_gap_ps | at least 0 | 7.87 | 10.89 | 26.40 | 4.48 |
| switch_core | `path_resistance` path_ron_ohm | at most 70 ohm | 31.2 | 49.4 | 64.7 | 28.0 |
| bias (whole block) | `startup` settle_us, no fault at any event | at most 20 us | 1.19 | 1.21 | 1.23 | 1.10 |
| gm | Gm alone into 60 ohm per side, mS | none | 6.55 | 6.97 | 6.76 | 6.68 |
| gm | gain change of the Gm alone under the blocker, dB | none | -0.28 | -0.31 | -0.35 | -0.24 |

The switch core has no passives, so its slow_bcs_cold and fast_wcs_cold figures are those of slow_cold and fast_cold. The Gm figures come from a deck of the gm block alone, driven through 100 ohm and loaded with 60 ohm per side, in which the corner's model and passive libraries were chosen by hand; the same deck read 6.76 mS and -0.24 dB at tt and 5.97 mS and -0.40 dB at slow_cold.

## What failed

Nothing failed at the crossed corners with the cells as they stand. Two figures sat close to their limits before the changes of this revision, and were mended there:

- The TIA bandwidth read 1.798 MHz (limit 1.8) at fast_hot_low with the first class-AB output stage. The new output stage reads 1.586 MHz there.
- At fast_hot_low the TIA output level is 0.205 V, just above the 0.2 V floor that the TIA benches check. It follows the op-amp bias, which is PTAT, and is listed in signoff/pending with that bias.

The conversion gain and blocker benches were not run at the crossed corners, because each takes 20 to 40 minutes; the Gm's own figures above stand in for its block.
