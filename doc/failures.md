# Design failures

Each entry is a failure met while the design was built, with its cause and the fix. Figures name the bench and corner that showed them; all are schematic.

## Bias stuck half-started at slow_cold

The first bias had a 100 kohm rppd bleeder from nbias to vss, meant to hold the zero-current state against leakage. At slow_cold the operating point of `tia_ac` came out with the whole TIA drawing 37 uA: nbias sat at 0.23 V, the start-up device was only half on, and the beta-multiplier carried a few percent of its current. At low current the bleeder takes enough of the mirrored current that the loop gain of the beta-multiplier falls below one, so a partly started state is stable, and every bench that starts from an operating point lands in it.

Fix: the bleeder is gone. Without it the loop gain above zero current exceeds one, so the start-up branch only has to lift the core off zero. R1 was lengthened from 6.5 um to 7.45 um to bring the core back to its design current (the TIA supply at tt went from 3.11 mA back to 2.72 mA in `tia_ac`). All four corners start in `tia_ac` and `startup`.

## TIA bench showed an open source at baseband

The first `tia_ac` and `tia_loop` decks put the Gm's coupling capacitor in series with the estimated source resistance, so at 300 kHz the TIA saw almost an open source. With the LO running, the core translates the RF-side impedance at f_LO to baseband, where the coupling capacitor is nearly a short. This is the trap of R7 in the design review.

Fix: `core_impedance` measures the core's baseband impedance with the LO running. It read 1.19 kohm differential, resistive, at tt with 24 um switches, and 961 ohm with the 48 um switches that followed. The benches now share benches/parts/core_source.sp, which holds that value between the TIA inputs.

## Switch paths saturate under the blocker at slow_cold

With 24 um switches, `blocker` at slow_cold read a gain of 12.59 dB without the blocker and 9.7 dB with it, a change of -2.9 dB against the -1 dB limit. A stacked 24 um path with its baseband side at 0.18 V saturates near 1.2 mA at slow_cold, below the 1.5 mA peak of the blocker current, and the Gm adds about 0.4 dB of its own.

Fix attempted: 48 um switches with LO buffers scaled to drive them (attempt 2 of the blocker row).

## LO feedthrough read as window mismatch

The first `iq_mismatch` took the fundamental of the baseband current from one run with 100 uA of DC RF current. It read a worst image rejection of 25.4 dB over 20 seeds, with I/Q sigmas of 0.31 dB and 1.7 degrees, while the gate edges themselves moved by only about 2 ps sigma. Each 48 um switch couples about 35 fC of LO charge into its baseband node per edge, as much as the 27 fC that the test current carries through one window, and under mismatch part of it survives the I+ minus I- difference at f_LO. That current does not follow the RF signal, so it has no bearing on image rejection.

Fix: the deck runs the window transient with +100 uA and with -100 uA, and the script takes half the difference of the two fundamentals, which keeps only what the RF current carries. The worst seed then read 36.4 dB. tests/test_image_rejection.py plants a feedthrough as large as the window current and requires more than 60 dB.

## Extracted core doubled the simulation time

The first extracted switch core came out of Magic with one instance per finger, 272 transistors where the schematic has 17. With PSP evaluation dominating the cost of every Newton iteration, a 0.15 us piece of `power` at tt took 394 s on the extracted core against 172 s on the schematic, with all cores busy.

Fix: `make extracted` merges the parallel fingers of Magic's netlist back into multi-finger instances (scripts/merge_fingers.py), keeping every wiring capacitor and the summed junction areas. The same piece then took 199 s and read the same power within 0.03 mW. signoff simulates the merged netlist, which must still match the schematic and hold Magic's capacitance.
