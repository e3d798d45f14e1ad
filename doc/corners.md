# Crossed corners

The four locked corners put slow devices with low supply and weak passives, and fast devices with high supply and strong passives. The specification's ranges allow other crossings, so each block's shortest bench was run once, outside CI, at the four corners below. You can repeat a run with `make crossed BENCH=NAME`, which uses studies/crossed.toml.

| corner | devices | supply | temperature | rppd and cap_cmim |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -20 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_bcs_cold | ss | 1.08 V | -20 C | bcs |
| fast_wcs_cold | ff | 1.32 V | -20 C | wcs |

Every figure below is from the schematic of its block, except the switch core's, which is from its extracted layout, and the LO buffer's and start-up figures, which come from the drawn core and buffers extracted. The locked corners are shown beside them for comparison where the same bench was run there.

## Results

| block | bench and figure | limit | slow_cold_high | fast_hot_low | slow_bcs_cold | fast_wcs_cold |
|---|---|---|---|---|---|---|
| opamp (TIA) | `tia_ac` f3db_mhz, 888 / 1210 ohm source | 0.9 to 1.8 MHz | 1.059 / 1.063 | 1.556 / 1.563 | 1.579 / 1.585 | 1.057 / 1.062 |
| opamp (TIA) | `tia_loop` dm_pm_deg / cm_pm_deg | at least 60 / 45 deg | 77.5 / 75.1 | 73.5 / 94.1 | 73.2 / 66.6 | 78.4 / 75.1 |
| opamp (TIA) | `inband_level` inband_fall_mv | at most 5 mV | 0 | 0 | 0 | 0 |
| lo_buffer | `lo_windows` window_gap_ps, drawn buffers and core | at least 0 | 15.83 | 18.06 | 34.61 | 11.35 |
| switch_core | `path_resistance` path_ron_ohm | at most 70 ohm | 31.2 | 49.4 | 64.7 | 28.0 |
| bias (whole block) | `startup` settle_us, no fault at any event | at most 20 us | 1.39 | 1.31 | 1.44 | 1.28 |
| whole mixer | `gain` gain_db, drawn core and buffers | 12 to 16 dB | 15.23 | 13.79 | 12.96 | 15.62 |
| gm | Gm alone into 60 ohm per side, mS | none | 6.55 | 6.97 | 6.76 | 6.68 |
| gm | gain change of the Gm alone under the blocker, dB | none | -0.28 | -0.31 | -0.35 | -0.24 |

The switch core has no passives, so its slow_bcs_cold and fast_wcs_cold figures are those of slow_cold and fast_cold. The Gm figures come from a deck of the gm block alone, driven through 100 ohm and loaded with 60 ohm per side, in which the corner's model and passive libraries were chosen by hand; the same deck read 6.76 mS and -0.24 dB at tt and 5.97 mS and -0.40 dB at slow_cold.

## What failed

With the cells as they stand, nothing fails at the crossed corners. Three cases failed or sat close to a limit on the way, and were mended:

- The TIA bandwidth read 1.798 MHz (limit 1.8) at fast_hot_low with the first class-AB output stage. The present output stage reads 1.556 MHz there.
- At fast_hot_low the TIA output level was 0.205 V, just above the 0.2 V floor of the TIA benches, because the op-amp bias was PTAT. With the op-amp reference that holds over temperature it is 0.232 V.
- With that reference, slow_bcs_cold put the op-amp bias at 25.1 uA, and the TIA's operating point latched with its outputs at 0.93 V, so `tia_ac`, `tia_loop` and `inband_level` printed no value there and `startup` missed. The wider start-up steering devices removed the latch (doc/failures.md).

The TIA and whole-mixer figures above are those of the present op-amp and bias. `blocker` was not run at the crossed corners, because it takes over ten minutes a run; the Gm's own blocker figures stand in for its block. The switch_core and gm rows were run before the op-amp reference changed and do not depend on it. The lo_buffer row comes from `signoff sim studies/crossed.toml lo_windows --corner slow_cold_high,fast_hot_low,slow_bcs_cold,fast_wcs_cold --samples 0 -j 2` at commit 5da277e, with the shielded LO lines and the re-centred first stage. `--samples 0` keeps out the 20 mismatch seeds that the lo_window_gap_mismatch row would otherwise add at every corner named. fast_wcs_cold reads the same gap as fast_cold, because the buffers and core hold no resistor or MIM capacitor.
