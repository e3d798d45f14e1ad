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

## Image rejection fell with the sine LO

With the full-swing sine LO of the long benches, `iq_mismatch` read a worst image rejection of 31.8 dB over its 20 seeds at tt, against 36.4 dB with 60 ps trapezoids, and a window gain error sigma of 0.23 dB. The first buffer stage (1.0 and 1.7 um devices) sees the sine's slow edge, so its threshold mismatch turns into duty error. A larger second stage alone changed nothing, and a longer first stage slowed it until the second stage's mismatch took over.

Fix: every bench now takes the same sine LO, and the first stage has eight times its former area. The worst seed then read 37.1 dB, with a window gain error sigma of 0.09 dB.

## Adjacent windows overlapped

With the larger first stage at 50% duty, the gate clocks' 70 to 100 ps edges made adjacent windows conduct together for 12 to 18 ps at a 0.5 V gate level, the I/Q crosstalk that the stacked switches exist to remove. `lo_windows` showed it at tt.

Fix: a weaker first-stage PMOS (11 um behind the enable switch) puts the duty near 47.7%, which leaves a gap of 4.5 to 26 ps over the four corners and the four crossed corners.

## LO buffers ran while disabled

With en low and the LO running, the block drew 2.32 mA at fast_cold and every switch kept commutating; with the LO parked at mid-supply it drew 0.41 mA of shoot-through. Nothing in the buffers looked at en.

Fix: the first stage is a NOR of the LO and the inverted enable, so a disabled buffer holds its gate clock low and no stage conducts from vdd to vss. `disabled` reads at most 1.94 uA over the four corners.

## TIA output folded back under a strong in-band signal

Below about 160 kHz the class-AB network (4 pF, 250 kohm) held each output PMOS at a fixed current, so a large low-frequency input pulled the output down instead of clipping it. `inband_level` read a fall of 467 mV at slow_cold, with the output at -125 mV at the top of the sweep.

Fix: each output PMOS gate sits on a diode fed by a fixed sink less a mirrored copy of its own side's NMOS current, which works at DC. A floating class-AB control pair was tried first and does not fit in 1.08 V. The DC control let the operating point at slow_cold latch with the outputs near the supply and the input pair off, so two steering devices now hand the tail current to the first stage when the inputs rise. A 1 pF filter on the replica node restored the differential margin (67.1 degrees at tt without it).

## Gain read before the TIA had settled

`gain` took the mean of each level over the 0.2 us that ended 0.8 us after the phase step, about five TIA time constants. The outputs were still closing on their levels by geometric steps (ratio 0.46 to 0.52 per 0.1 us), so the gain read 0.05 dB low at tt and about 0.1 dB low at slow_hot. `blocker` compared two runs at the same late window, but the TIA settles faster under the blocker (ratio 0.45 against 0.52 per 0.1 us at slow_cold), so the quiet level was the more unsettled one and the loss read smaller than it is. A 2 us run at slow_cold with the blocker and a step at 0.5 us settled 1.49 dB below the quiet level, where the deck had read 1.33 dB.

Fix: each level is extrapolated from three window means 0.1 us apart by the geometric series of the settling, with the ratio taken from the I and Q steps together, and each deck checks that the ratio is one of the TIA. `blocker` starts its wanted tone at 0.5 us, after the blocker's own start has settled, and reads the level after it. It read -1.38 dB at slow_cold, and -1.44 dB once the op-amps had their new reference (clean-clone runs of commits 3115ea8 and 4910540).

## Trapezoidal integration moved the I and Q windows

Trapezoidal steps at trtol=20 took a third of the Newton iterations of Gear and read the same DC gain within 0.05 dB at every corner tried, but they shifted the output phase by about 3 degrees, read a sideband ratio of 32.7 dB in `function` at tt where Gear reads 53.6 dB, and under the blocker made the settled level wander by 10% from one window to the next. Gear at trtol=20 held the phase but damped the RF path and read 0.14 dB less gain.

Fix: each deck takes the integration that its figure allows. `gain`, `noise` and `power` read magnitudes only and take trapezoids at trtol=20. `function` took trapezoids at the default tolerance first, which matched Gear at tt but read a sideband ratio of 36.6 dB at slow_cold in the clean-clone run of commit 3115ea8, where Gear reads 50.0 dB. With steps of at most 25 ps it reads 53.3, 56.5 and 47.0 dB at tt, slow_cold and fast_cold, and the gain within 0.05 dB of Gear. `blocker`, `lo_windows` and `iq_mismatch` keep Gear. Trapezoids with 25 ps steps still made the blocked level wander by 1.5% between windows in a 3 us study run at slow_cold, against 0.5% with Gear.

## Tone fit leaned on its drift term

`function` fitted a level, a straight drift and the 300 kHz tone over 0.3 of the tone's period. Over so short a record the tone and a polynomial are nearly alike, so the fit was ill-conditioned. A quadratic drift term moved the sideband ratio of one run from 72.5 dB to 35.4 dB and its gain by 0.13 dB.

Fix: the fit takes a level, the tone and the exponential tail of the TIA's settling, whose time constant it searches. Over windows from 0.3 to 1.3 us and from 0.3 to 1.8 us the same run then read the same gain within 0.002 dB and the same sideband ratio within 0.2 dB, with a time constant of 124 ns, so the run is now 1.3 us long instead of 1.8 us. The script also averages the outputs over whole LO periods before the fit, so that no LO ripple aliases into it.

## A starved op-amp hid a latch and a fold

The op-amps took their bias from the beta multiplier, a PTAT current that fell to 13.2 uA at slow_cold against 21.9 uA at tt. With a reference that holds over temperature (19.9 uA at slow_cold), two rows failed there that had passed before. The force-and-release event of `startup` left the TIA outputs latched at 0.92 V, and `inband_level` read a fall of 34.0 mV. Both came from the start-up steering devices. At 40 um they needed about 0.75 V of gate drive to carry the tail current, so whenever a half of the input pair was cut off the tail rose to within 0.1 V of the supply, the tail source gave 0.78 mA against 0.8 mA of fixed first-stage loads, and the output NMOS of that side turned off. Larger output clamps moved the latch to a higher bias but did not remove it (80 um still latched at 24.5 uA).

Fix: the steering devices are 320 um, so each carries half the tail with the tail 0.2 V below the supply at slow_cold. `startup` settles at every corner and crossed corner, and `inband_level` reads 0 mV at every corner. A bias of up to 36 uA at slow_cold still recovers in a scratch deck. 200 um and 240 um fixed the rows but latched again at 32 to 36 uA, and 400 um folded earlier at the hot corners.

The reference itself took two tries. With the PTAT share added to the drive branch, the loop needed about 10 pF for 70 degrees of margin. With it moved into the source resistor of the sensing device, 1 pF gives over 80 degrees at every corner. The first cut of that form let the sensing device leave saturation at fast_hot_low, which the 4 um drive and mirror lengths fixed.

## The two-tone run drove one tone

The first `gm_two_tone.sp` gave each RF source two `sin` terms. ngspice keeps only the last one, so the gm block saw the 925 MHz tone alone, its third-order products came out near the numerical floor, and the model bench read an intercept of 38 dBm for the gm block against 6.6 dBm from its fit, and stopped.

Fix: each side of the source is two voltage sources in series, one for each tone. The gm block then read an intercept of 7.13 dBm at tt and the fit 6.97 dBm.

## In-band compression read from a phase step

The model bench first read its large in-band level as the gain bench does, from the settled levels before and after a 180 degree step of the RF phase. Once the TIA clipped, the outputs no longer settled as a geometric series. At -18 dBm at tt the ratio of the second step came out at 0.07, and at slow_cold at -20 dBm the first half had clipped while the second was still settling, so the extrapolated swing mixed a clipped and an unclipped level.

Fix: `mixer_level.sp` holds one RF phase from a quiet start at 0.2 us and subtracts the quiet output, which at tt is under 3 uV. A clipped output only has to rise once, and the settling ratio may now fall to zero or slightly below it.

## A soft clip did not fit the TIA

The TIA's output limit was first a tanh. Fitted to -0.52 dB of compression at -20 dBm at tt, a tanh predicted -0.44 dB at -21 dBm, where the transistors read -0.04 dB. The TIA holds its gain to within about 1 dB of its limit and then clips sharply, and at -22 dBm it read 0.06 dB above its small-signal gain.

Fix: the model's TIA output limit is hard. Its level is fitted to the magnitude of I + jQ, not to the I channel alone, because the clipped channel turns current away into the other one. At -18 dBm at tt the Q output grew from -0.089 V to -0.121 V while the clipped I output fell from 0.456 V to 0.436 V.

## A fixed large level missed the limit

The large in-band level was first a fixed -22 dBm, then -20 dBm and then -17 dBm. At -22 dBm the TIA had not reached its limit at tt, and at -20 dBm neither had it at fast_cold, whose limit is the highest, so the limit could not be fitted. -17 dBm compressed by 1.9 to 4.7 dB at the four corners. With the degeneration shorted, though, the gain fell by 7 dB, -17 dBm no longer compressed at tt, and the bench stopped without a figure, which signoff's fault check does not count as a caught fault.

Fix: the large level follows the small one, at the drive that would give 0.65 V at the output without a limit. That is 2 to 6 dB above the limit at every corner, whatever the gain.

Once the op-amp sensed its output common mode at one node (commit 44bd8b7), the TIA held its gain to a higher level, and 0.65 V no longer reached the limit. In `signoff run signoff/quadmix.toml --only spec` at that commit, the large level compressed by 0.15 dB at tt and 0.54 dB at slow_cold, and at fast_cold by less than the widest limit gives, so the model bench stopped there without figures. A DC sweep of `inband_level` put the top of the output at 0.61 V at slow_hot, 0.71 V at slow_cold, 0.75 V at tt and 0.87 V at fast_cold.

Fix: the large level now aims at 1.2 V without a limit, 2.8 to 5.8 dB above those tops. `signoff sim signoff/quadmix.toml model` at commit 4e5ed8d then read a compression of 3.79, 5.73, 7.24 and 1.94 dB at tt, slow_cold, slow_hot and fast_cold, and fitted limits of 0.736, 0.597, 0.506 and 0.853 V.

## A clipped level too still for its settling ratio

With the degeneration shorted, the large level at tt clipped so firmly that its last two window means differed by 2.1 mV in 0.46 V. The settling ratio of those small steps read 1.27, and the deck stopped on it.

Fix: a level that moves by less than 0.5% between its last two windows is taken as settled, with no extrapolation.

## Gm current counted twice

The first model fit divided the differential output voltage of the gm block by one load resistor, which counts the current into out_p and the current out of out_n both. The core's loss then read -6.26 dB at tt, of which 6.02 dB was the convention.

Fix: the fit takes the current that circulates through the core, half of that, and the core's loss reads -0.23 dB at tt.

## Adjacent windows overlapped under mismatch

`lo_windows` over its 20 fixed seeds at fast_cold, on the drawn buffers and core, read a least gap of -1.64 ps at one seed, with a mean of 2.92 ps and a sigma of 1.90 ps, where the run without mismatch read 4.14 ps. Two things took the margin. In the drawn core gate_in and gate_qp ran between two other LO lines and gate_ip and gate_qn beside one, so the extracted netlist gave them 80.5 and 80.1 fF of wiring against 62.2 and 64.1 fF. Their falls were 2.6 ps slower, and the handovers they close read 4.14 and 4.36 ps against 6.59 and 6.90 ps. The first stage also put the duty at 48.5% at fast_cold, which left little room for a threshold mismatch that moves each handover by 2.2 to 2.4 ps sigma.

Fix: every LO line runs between two grounded shield lines 0.8 um away, on both Metal4 channels and on its Metal5 join, and the lower channel holds the lines in the reverse order of the upper one, so all four lines see the same neighbours and riser lengths. Each now carries 64.1 to 64.4 fF. With shields 0.4 um away each line carried 85 fF, so the shield lines are spaced wider, and the core grew from 1777 to 3128 um². The first-stage NMOS then went from 8 to 8.8 um, which moves the duty to 48.1% at fast_cold and 47.4% at tt.

| `lo_windows` at fast_cold | commit | without mismatch | worst of 20 seeds | mean | sigma |
|---|---|---|---|---|---|
| unshielded lines, 8 um first-stage NMOS | d193538 | 4.14 ps | -1.64 ps | 2.92 ps | 1.90 ps |
| shielded lines, 8 um | 16fcce7 | 5.95 ps | -0.13 ps | 3.68 ps | 1.92 ps |
| shielded lines, 8.8 um | 5da277e | 11.35 ps | 5.40 ps | 9.12 ps | 1.88 ps |

Each row comes from `signoff sim signoff/quadmix.toml lo_windows --corner fast_cold --samples 20 -j 3` at its commit. Without mismatch the gaps at tt, slow_cold and slow_hot went from 10.75, 24.71 and 23.28 ps to 18.94, 34.61 and 33.71 ps, which shortens each window by 6 to 8 ps, under 3% of its 272 ps. `gain` at commit 5da277e read 13.71 dB at slow_cold and 13.62 dB at slow_hot, and `power` at tt 16.96 mW, against 13.64 dB, 13.74 dB and 17.00 mW in the clean-clone run of commit be86216. In `lo_windows` at tt the lighter LO lines save the four buffers 33 uA and the wider first stage adds 3.5 uA. lo_window_gap_mismatch in signoff/quadmix.toml now holds every seed at fast_cold to 0 ps or more.

## The blocker loss depended on its side

With the blocker 5 MHz above the LO, `blocker` read -1.50 dB at slow_cold, and with it 5 MHz below the LO -0.49 dB (`signoff sim signoff/quadmix.toml blocker --corner slow_cold` at commit 09245a3, on the shielded core). Both runs drove the same blocker current into the core and put the same blocker level on the TIA inputs (232 and 231 mV at the RF nodes, 10.6 mV at the TIA inputs), so the side was not set by how much blocker reached the core. In the first runs of the study deck, before the LO lines were shielded, the wanted tone with its phase stepped by 180 degrees moved both outputs by the same amount, and the blocker alone left less than 1 mV at the outputs against about 40 mV of wanted tone, so the loss is a change of gain and not an offset from the blocker.

`make blocker_study` replaced one block at a time by a linear stand-in (doc/blocker_study.csv, whose transistor runs read -1.38 and -0.31 dB with Gear in the quiet run as well). A linear Gm kept the side dependence (-1.19 and +0.07 dB), and so did windows turning the other way (-1.61 and -0.40 dB). A linear op-amp whose TIA has the real one's input impedance at the blocker offset removed it (-0.85 and -0.68 dB). The TIA alone, driven by a DC wanted current and a 0.5 mA blocker in quadrature on I and Q, kept its gain within 0.15% (`tia_common_mode`), but its output common mode moved by 11.1 mV at twice the blocker offset and fell 19 mV. The class-AB output stage turns the blocker's swing into common-mode current at 10 MHz, where the op-amp's output common-mode impedance is 118 ohm per output and its common-mode loop has no gain left. That ripple reaches the TIA inputs through CF (10.8 mV) and moves every switch's overdrive, in opposite phase in the I and Q windows. Holding the output common mode from outside with 20 mS per output, as a far faster common-mode loop would, cut the difference between the sides from 1.07 dB to 0.23 dB in the study, and a linear op-amp with the real TIA's input impedance cut it to 0.17 dB. With the Gm and the op-amps both linear, the core alone lost 0.42 dB on either side.

Fix attempted, three more times (attempts 4 to 6 of the blocker row):
- Miller capacitors of 9.6 pF instead of 13.5 pF lowered the TIA's input impedance at 5 MHz from 17.6+6.6j to 13.1+5.1j ohm and the core's compression with it, but raised the common-mode ripple to 15.7 mV. It read -1.34 dB above and +0.02 dB below the LO, and cut the differential phase margin at fast_cold from 73.2 to 63.2 degrees.
- A stronger common-mode loop (trim loads carrying half of the first stage's current, sense devices four times wider) peaked at 10 MHz and raised the ripple to 31.9 mV. It read -1.40 dB above and +0.92 dB below the LO, with 47.9 degrees of common-mode margin at fast_cold.
- Miller capacitors of 6.7 pF read -1.35 dB above and +0.61 dB below the LO in the study deck, on the core before its LO lines were shielded, with 58.4 degrees of differential margin at slow_cold.

None was kept. Each lowers the symmetric part of the loss but enlarges the part that flips sign with the side, and the row above the LO stayed near -1.35 dB. On copies of the op-amp, `tia_common_mode` read 6.6 mV of ripple with twice the output stage's quiescent current, for 4.6 mA more supply current for the two TIAs, and 5.9 mV with a class-AB replica twice as strong, for 3.1 mA more.

Three more changes to the output stage, tried on copies of the op-amp with `tia_common_mode` at slow_cold, each raised the ripple. A replica of the other side's NMOS current that raises each PMOS current read 13 to 34 mV, the same replica lowering it read 20 to 30 mV, and a fast common-mode pair on the PMOS gates, AC-coupled to the outputs' mean, read 12 to 13 mV. None was kept.

The class-AB stage was not the source. A probe of `tia_common_mode` at slow_cold took the ripple at twice the offset at the main nodes of the I op-amp. The output devices' currents summed to a common-mode ripple of only 33 uA, because the PMOS and the NMOS rectify with the same sign and their shares cancel at the output. The common-mode loop itself carried the ripple: the cmfb node moved by 9.1 mV at 10 MHz. Each output had its own sense divider and its own sense device, and the two sense devices share a tail in weak inversion. Each divider passes half of its output's 104 mV blocker swing to its sense gate, where the pair's exponential law turns it into a false common mode at twice the offset, and the loop drove the outputs to cancel a common mode that was not there. That is also why the stronger loop of attempt 5 made it worse.

Fix: the two sense dividers meet at one node, and one sense device of twice the width reads it, so the error amplifier sees the outputs' mean and none of their difference. The reference divider is joined the same way. On the op-amp of commit 44bd8b7, `signoff sim studies/by_hand.toml tia_common_mode` read a ripple of 0.62 mV at slow_cold (was 11.1 mV) with the same 118 ohm per output, and the output level under the blocker stayed at 0.293 V instead of falling to 0.273 V. At the other corners 2.7 mV (tt), 5.7 mV (slow_hot) and 2.5 mV (fast_cold) remain, the small part that the output stages do rectify. The common-mode margins did not move (71.0, 72.4, 78.2 and 69.4 degrees in `tia_loop`), and the differential margins stayed within 0.1 degree.

| `blocker` at slow_cold | above the LO | below the LO | blocker at the TIA inputs |
|---|---|---|---|
| separate sense dividers, clean-clone CI of commit c5b6099 | -1.42 dB | -0.41 dB | 10.6 mV |
| one sense node, `signoff run signoff/quadmix.toml --only spec` at commit 44bd8b7 | -0.53 dB | -0.64 dB | 10.4 mV |

Both sides now lose less than with the study's linear op-amps (-0.85 and -0.68 dB), and the row is met on either side. In the same run the gain, noise (3.91 nV/rtHz), power (16.96 mW) and margins stayed where they were. The TIA now also holds its gain to a higher in-band level, because the false common mode of a large differential output no longer pulls both outputs down. `inband_level` at slow_cold reads a fall of 3.06 mV at the top of its sweep, where it read 0 mV, since the outputs now reach 709 mV before they stop rising.

## The model missed most of the blocker loss

The first model fitted the gm block into 50 ohm per side and gave the core a constant loss. At slow_cold it lost 0.37 dB under a -12 dBm blocker 5 MHz above the LO, where the transistors lose about 1.5 dB, and its curve in the datasheet kept the loss within 1 dB up to -8 dBm. In the whole mixer the Gm drives the core, whose input impedance (82-21j ohm per side at slow_cold) divides the current with the Gm's own output impedance, and most of the blocker loss arises in the core and its interaction with the TIAs, which a constant loss cannot show. The loss also depends on the blocker's side, which no memoryless model can show.

Fix: the gm block is fitted into a resistor and capacitor that stand for the core's input impedance, read from the whole mixer at the same corner. The core's conversion has a term in the power of the Gm's current and a term in that power weighted by the envelope's frequency, so that a blocker above and below the LO can cost different amounts. At slow_cold both terms come from whole-mixer runs at -15 dBm, and the `model` bench holds the model at -12 dBm to runs of its own on each side (row model_blocker_agreement).

## The model's blocker terms cut its IIP3

With the core's blocker terms fitted at slow_cold, the `model` bench at commit fafd1f9 read a model IIP3 of -3.17 dBm, where the model without them read 4.83 dBm and the gm block alone in the core's stand-in reads 4.96 dBm. A 3.7 us two-tone record of the transistors at slow_cold, tones at -20 dBm each, read 3.43 dBm, with the product 27.5 dB above the numerical floor at 700 kHz (`MODEL_BENCH_WORKERS=1 signoff sim studies/by_hand.toml two_tone --corner slow_cold`). The terms are memoryless, so the term that costs 0.5 to 1.4 dB under a -12 dBm blocker also makes a third-order product of two tones 5 MHz apart. The transistors lose more gain under a blocker than a memoryless stage with their own intercept would, so part of their loss needs a mechanism with memory, for example a level that follows the blocker's mean power more slowly than the tones' 5 MHz beat.

Not fixed. The bench fits the core's terms only in its run for the blocker row, so the model_iip3 row is judged on the model without them (4.81 dBm at slow_cold, 1.4 dB above the transistors), and the model with them would still meet that row (at least -4 dBm) but miss its stretch row (0 dBm). The blocker study points at the mechanism with memory: the TIAs' output common mode moving at twice the blocker offset (the entry above). A fix needs a time constant for the core's terms, fitted from a run that sees the tones' beat, such as `make two_tone`.

Most of that memory was the op-amps' false common mode, which moved at twice the blocker offset (the entry on the blocker's side). Once the common mode was sensed at one node, the core's terms fitted at slow_cold fell to -0.0080 and +0.0035 per mA², against -0.0313 and -0.0283 before, and the model with them read an IIP3 of 4.11 dBm (`make plot_blocker`, model run of commit 4e5ed8d). A two-tone record of the transistors at commit 44bd8b7 read 3.34 dBm at slow_cold and 7.98 dBm at tt (doc/two_tone.csv), so the model with its terms is now 0.77 dB from the transistors at slow_cold, within the 1 dB aimed at. At tt the model reads 6.88 dBm, 1.10 dB below the transistors, because the whole mixer is 0.9 dB more linear than the gm block's own cubic in its stand-in load (7.08 dBm). That part stays in signoff/pending.

## The model bench's tone run drifted at fast_cold

In the clean-clone run of commit c5b6099 the model_gain_agreement row read 0.54 dB at fast_cold, against at most 0.5 dB, after the LO lines were shielded and the buffers' first stage re-centred. The model bench's tone run at 300 kHz, with trapezoids at trtol=20 and 50 ps steps, read the transistor gain as 15.46 dB, while the function bench, with trapezoids of at most 25 ps, read 14.96 dB for the same tone, and the model 14.92 dB. The wide tolerance let the I and Q windows drift, as it had in the function bench before (the entry on trapezoidal integration above).

Fix: the tone run takes trapezoids at the default tolerance with steps of at most 25 ps, as the function bench does. `signoff sim signoff/quadmix.toml model --corner fast_cold,tt` at commit 1b4bb6e read a transistor gain of 14.96 dB at fast_cold and 14.48 dB at tt, and gain errors of 0.04 and 0.06 dB.

## The feedback capacitors need more MIM than the kit allows a chip

Each TIA's feedback network holds two 135 pF capacitors, which set its 1.3 MHz pole with the 900 ohm feedback resistors. Drawn as 108 units of 28.82 um each (the generator draws at most 30 um a side), the network holds 184,737 um² of MIM, and `signoff run signoff/tia_feedback.toml` fails the kit's rule MIM.gR, a recommended total of 174,800 um² of MIM per chip, which signoff applies. The two networks need 370,000 um², and the rest of the mixer about 75,000 um² more. The capacitance cannot shrink in this architecture: the 900 ohm sets the gain, and a larger resistor with a smaller Gm current would raise the noise, which stands at 3.91 of 4.0 nV/rtHz. MOS capacitors, six to eight times denser, would sit near their threshold, because the inputs rest at 0.2 V and the outputs at 0.34 V. Not fixed. The DRC item stays open in signoff/pending.

## The Gm's output impedance was read as a differential figure

The row of signoff/gm.toml first asked for 400 ohm at 920 MHz, from the 355-505j ohm that the blocker study took for one side of the Gm. That figure is the differential impedance: a scratch run of the schematic of commit fcf7d99 at slow_cold read 359-506j ohm differential, so 180-253j ohm per side. The drawn Gm reads 229 to 251 ohm per side over the corners, against 282 to 328 ohm on the schematic, because its drains carry 169 fF of wiring where the estimate was 40 fF. The row now asks for 200 ohm per side, at which at least 80% of the Gm's current enters the core's 58 ohm. The study's linear Gm in benches/parts/linear_blocks.sp still holds the differential figure per side, so its row of doc/blocker_study.csv overstates the current that reaches the core. The study has not been rerun, and signoff/pending lists it.

## Circuit faults stopped reaching the simulation

Once the bias and the Gm were drawn, the whole mixer simulated their extractions, and the planted faults, which changed only cells/bias.spice and cells/gm.spice, would have left the simulated circuit as it was. Each circuit fault now changes the schematic and the layout script alike, as a slip made in both would, and its build redraws and re-extracts the block. A trial on a scratch copy extracted both faulty blocks with their schematics matched: the start-up device's drain floats, and the pair's sources sit on vss.

## Magic leaves the resistor marker off

Magic writes rppd resistors without the EXTBlock layer (111/0), and without it the extraction of the written GDS finds no resistor, so LVS misses every rppd. The drawn Gm, op-amp, bias and feedback network add the layer after Magic writes the GDS, through one KLayout script (scripts/add_extblock.py, called by add_extblock in layout/drawing.tcl), 0.18 um around each resistor's poly and marker, closed over the gaps between series segments. The kit's generators also left Metal2 notches beside gate bars and too little Metal2 on narrow resistor heads, which the scripts now fill.

## The extracted op-amps slowed every factorisation twentyfold

With every leaf block extracted, a 50 ns slice of the `gain` deck at tt took 102 s where the netlists with only the core and buffers drawn took 38 s, with the same 6,800 Newton iterations. Device evaluation rose by 15%, but the default solver's factorisation time rose from 2.2 to 54 s. The extractions hold about 970 wiring capacitors, 610 of them under 1 fF between two signal nets, and the sparse solver fills in around them. The KLU solver took 2.9 s to factorise the same matrix, but it cannot run .noise, which the `noise` bench needs.

Fix: scripts/merge_fingers.py puts each coupling under 1 fF on vss at both ends, which keeps every net's capacitance and the couplings of 1 fF and more. The same slice then factorised in 0.8 s with the default solver. Rerun side by side on a quiet machine, the slice took 9.4 s with the old netlists, 15.7 s with KLU on the full extraction and 12.9 s with the grounded couplings. The rest of the increase is the extraction's own: the long resistors are drawn as series segments of 20 um, each a device of its own, and every wiring capacitor is an element.

## The drawn blocks moved the blocker rows

With every leaf block drawn and extracted, the clean-clone run of commit 76271da read the blocker's gain change at slow_cold as -0.61 dB above the LO and -0.78 dB below it, where the run of commit c623772, with only the core and buffers drawn, read -0.53 and -0.64 dB. The blocker bench puts -0.62 dB of the loss above the LO in the Gm and +0.01 dB in the core, and -0.66 and -0.11 dB below it. The model's blocker agreement moved from 0.06 to 0.22 dB: fitted at -15 dBm, the model reads -0.58 dB at -12 dBm below the LO where its own transistor run reads -0.80 dB. Both rows still hold (at least -1 dB, at most 0.3 dB), but the side below the LO now misses the -0.7 dB aimed at. The drawn Gm's drains carry 169 fF of wiring against the 40 fF first estimated, which lowers its output impedance by about 20%, and each op-amp's extraction adds 2.9 pF. Scratch configurations that left one block's layout key out of signoff/quadmix.toml, so that block ran on its schematic without wire loads and every other block on its extraction, ran `signoff sim ... blocker --corner slow_cold` at commit 6bf1957:

| block on its schematic | above the LO | below the LO | core's share below |
|---|---|---|---|
| none (clean-clone CI of commit 76271da) | -0.61 dB | -0.78 dB | -0.11 dB |
| Gm | -0.57 dB | -0.57 dB | +0.04 dB |
| op-amps | -0.69 dB | -0.73 dB | -0.09 dB |
| feedback networks | -0.58 dB | -0.74 dB | -0.09 dB |
| bias | -0.59 dB | -0.79 dB | -0.14 dB |

The drawn Gm makes most of the move below the LO, through the core's share, while its own share changes little (-0.66 dB against -0.60 dB). Its drains carry 169 fF of wiring where the schematic carries none, so its output impedance at the blocker's frequency changes how the current divides between it and the core. The drawn op-amps make the side above the LO better by 0.08 dB. Not fixed: less wiring on the Gm's drains is the next step.
