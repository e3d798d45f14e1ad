# mbaza-quadmix

mbaza-quadmix is the receive down-converter of a 920 MHz IEEE 802.15.4g SUN OFDM radio on IHP SG13G2, built from sg13_lv devices at 1.2 V. It is a current-driven quadrature passive mixer. A resistively degenerated NMOS transconductor turns the LNA's differential output into RF current, which a core of stacked NMOS switches steers into I and Q transimpedance amplifiers. Two series switches in each path take the AND of a 50% I clock and a 50% Q clock, so every path conducts for an effective 25% of the LO period. This removes I/Q crosstalk without a 25% LO generator, at a current gain of sqrt(2)/pi (*A 900 MHz Zero-IF RF Transceiver for IEEE 802.15.4g SUN OFDM Systems*, section IV, equation (1)).

```
 rf_p/rf_n ─► gm ══Cc══► switch_core ══► tia (I) ─► bb_ip/bb_in
                            ▲    ▲   ╚═► tia (Q) ─► bb_qp/bb_qn
 lo_ip lo_in lo_qp lo_qn ─► lo_buffer x4
 en ─► bias ─► gm, tia (I), tia (Q)
```

Every block is a hand-written SPICE subcircuit in cells/, with the reason for each size beside the device. Every leaf block (bias, gm, lo_buffer, switch_core, opamp and the TIA's feedback network, tia_feedback) is also drawn, by the Magic scripts in layout/, and every bench of the whole mixer simulates their extracted netlists. Only the lines between blocks keep estimated loads, labelled at the level above (cells/quadmix.spice and cells/tia.spice), until the top level is drawn.

## Ports

| port | direction | description |
|---|---|---|
| rf_p, rf_n | input | RF from the LNA, AC coupled inside |
| lo_ip, lo_in, lo_qp, lo_qn | input | quadrature LO from 50 ohm, a full-swing sine from 0 to vdd with Q lagging I by 90 degrees, 3.42 V/ns at a buffer input at mid-supply at 1.2 V (3.11 at 1.08 V, 3.73 at 1.32 V) |
| bb_ip, bb_in, bb_qp, bb_qn | output | I and Q baseband, for a load of 2 pF each |
| en | input | high runs the block, low removes every bias current and holds every switch gate low |
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |

The LO buffers invert, so the gate clock of the I+ switches comes from lo_in, and so on for each phase. The buffers' first stage sets the duty cycle from the sine's mid-supply crossing, so an LO with slower edges or another shape moves the window gaps that `lo_windows` reports.

## Results

The figures below come from the clean-clone `.ci/run` of commit c623772, with an empty HOME, which ran `signoff run` on every configuration in signoff/. The source column says what each figure was simulated on. "Extracted" means the whole mixer with the drawn switch core and LO buffers extracted and the Gm, bias and TIAs as schematic. Every whole-mixer bench (gain, blocker, function, power, noise, disabled, startup, lo_windows, iq_mismatch and the whole-mixer runs of model) simulates the extracted core and buffers. "Model" means the real-number model in model/quadmix.sv, with coefficients from block runs at that corner.

That run ended SIGNOFF PASS for signoff/quadmix.toml, signoff/switch_core.toml and signoff/lo_buffer.toml, with every planted fault caught.

| row | limit | source | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|
| conversion gain | 12 to 16 dB | extracted | 14.61 | 13.62 | 13.68 | 15.03 | met |
| blocker desense, 5 MHz above the LO | at least -1 dB | extracted | | -0.53 | | | met |
| image rejection, worst of 20 seeds | at least 30 dB | extracted | 38.7 | | | | met |
| TIA bandwidth, 888 / 1210 ohm source | 0.9 to 1.8 MHz | schematic | 1.269 / 1.275 | 1.058 / 1.063 | 1.037 / 1.043 | 1.577 / 1.584 | met |
| input-referred noise at 300 kHz (.noise estimate) | at most 4.0 nV/rtHz | extracted | 3.91 | | | | met |
| power | at most 18 mW | extracted | 16.96 | | | | met |
| function gain at 300 kHz offset | 12 to 16 dB | extracted | 14.50 | | | | met |
| function sideband ratio | at least 30 dB | extracted | 47.7 | 45.8 | 64.0 | 43.4 | met |
| TIA differential phase margin, 888 / 1210 ohm | at least 60 deg | schematic | 77.3 / 75.6 | 80.3 / 78.5 | 80.0 / 77.8 | 74.7 / 73.2 | met |
| TIA common-mode phase margin | at least 45 deg | schematic | 71.0 | 72.4 | 78.2 | 69.4 | met |
| bias start-up | at most 20 us | extracted | 1.32 | 1.59 | 1.71 | 1.17 | met |
| model gain agreement at 300 kHz | at most 0.5 dB | model against extracted | 0.11 | 0.03 | 0.18 | 0.10 | met |
| model IIP3 | at least -4 dBm | model | 6.88 | 4.81 | 6.49 | 7.11 | met |

The design adds rows of its own, in the same configuration and in the drawn blocks' configurations:

| row | limit | source | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|
| blocker desense, 5 MHz below the LO | at least -1 dB | extracted | | -0.64 | | | met |
| model's blocker loss against the transistors', -12 dBm above and below the LO, worse side | at most 0.3 dB | model against extracted | | 0.06 | | | met |
| LO window gap | at least 0 ps | extracted | 18.94 | 34.61 | 33.71 | 11.35 | met |
| LO window gap, worst of 20 seeds | at least 0 ps | extracted | | | | 5.40 | met |
| disabled supply, LO running | at most 10 uA | extracted | 1.39 | 0.12 | 1.90 | 1.35 | met |
| TIA in-band level fall | at most 5 mV | schematic | | 3.06 | | | met |
| model's cubic fit against the gm block's own IIP3 | at most 1 dB | model against schematic | 0.18 | 0.14 | 0.20 | 0.15 | met |
| path resistance (signoff/switch_core.toml) | at most 70 ohm | drawn core | 38.7 | 64.7 | 66.7 | 28.0 | met |
| window gap, schematic core as load (signoff/lo_buffer.toml) | at least 0 ps | drawn buffer | 21.45 | 40.86 | 39.20 | 11.85 | met |

The drawn buffer reads wider gaps with the schematic core as its load, because that core has none of the LO lines' wiring capacitance. The row on the drawn buffers and core together is the one that holds for the product.

Every row of the specification is met except the noise stretch row. The blocker row was the last to be met. At slow_cold the blocker above the LO cost 1.42 dB and the one below it 0.41 dB, because the op-amps' common-mode loop sensed each output through a sense device of its own, and the sense pair's exponential law turned the blocker's differential swing into a false common mode at twice the offset. `make blocker_study` and a probe of the op-amp traced the loss there (doc/failures.md and doc/blocker_study.csv). The sense dividers now meet at one node, and the row reads the figures in the table.

The model IIP3 stretch row (0 dBm) is met at every corner. The model_iip3 and model_gain_agreement rows judge the model without the core's blocker terms, which the model bench fits only in its run for the blocker agreement row. With them the model reads 4.11 dBm at slow_cold against 3.34 dBm from a transistor two-tone record, and at tt 6.88 dBm against 7.98 dBm, which misses the 1 dB aimed at by 0.1 dB (doc/two_tone.csv, signoff/pending). The noise stretch row (3.0 nV/rtHz) is not met: it reads 3.91 (RF part 3.07, baseband part 2.42). The noise figure is an estimate from .noise with the switches held in W0, because ngspice has no periodic noise analysis, and its RF part is referred by the current that each source drives into the TIA inputs. In a run without mismatch the function sideband ratio moves with the integration method (from 36.6 to 56.5 dB at slow_cold, doc/failures.md), so it shows the quadrature order with margin rather than the circuit's own image. The image from mismatch is the image-rejection row. The crossed corners are in doc/corners.md, and doc/datasheet.md gives the block's ports, operating conditions, main curves and the model's coefficients.

The block contains no logic, so no logic bench, reset test or OpenROAD flow applies.

Three faults are planted in copies of the project, each a patch in tests/faults/ whose first lines say it is a deliberate test bug. `signoff run` applies each and checks that its row fails. The start-up device left unconnected fails bias_startup. The Gm's degeneration shorted, by tying the input pair's sources to vss, fails model_iip3. In the clean-clone run of commit c623772 the model then read below -4 dBm at three corners, lowest -8.46 dBm at slow_hot, and 5.95 dBm at the fourth. In that of commit be86216 it read -7.62 dBm at tt, -6.26 dBm at slow_hot and -8.11 dBm at fast_cold, and 4.83 dBm at slow_cold, because the gm block without degeneration is no longer cubic there: its own intercept at -25 dBm was -8.57 dBm and the fit missed it by 13.4 dB, which the gm_fit_agreement row would refuse. The transistor gain at 300 kHz fell from 14.51 to 7.52 dB at tt. Two LO gates swapped in the drawn core fail LVS in signoff/switch_core.toml.

## Layout

Every leaf block is drawn by a Magic script in layout/ that places the kit's device generators and wires them by hand. `make layout` writes the GDS files into build/layout/, and `make extracted` extracts them through `signoff extract` and writes the netlists that the whole mixer simulates (scripts/merge_fingers.py). That step merges each device's parallel fingers into one multi-finger instance, because Magic writes one instance per finger and that doubled the time of every whole-mixer deck. It also merges parallel resistor and capacitor units into the schematic's device, names every device that matches one in the schematic alone after it (so that probes by name reach it), drops dummies whose terminals all sit on one net, and puts each wiring capacitor under 1 fF between two signal nets on vss at both ends. Those couplings, hundreds of them, slowed the default solver's factorisations by twenty times, and the KLU solver, which they do not slow, cannot run .noise (doc/failures.md).

Each drawn block has a configuration of its own in signoff/, which runs the kit's KLayout DRC (density and antennas aside), LVS with Magic and netgen, and one row on the block alone, chosen by what its layout can spoil.

| block | configuration | row of its own | tt | slow_cold | slow_hot | fast_cold | area |
|---|---|---|---|---|---|---|---|
| switch_core | signoff/switch_core.toml | path on-resistance at 1 mA, at most 70 ohm | 38.7 | 64.7 | 66.7 | 28.0 | 3128 um² |
| lo_buffer | signoff/lo_buffer.toml | least gap between adjacent windows, at least 0 ps | 21.45 | 40.86 | 39.20 | 11.85 | 411 um² |
| gm | signoff/gm.toml | output impedance per side at 920 MHz, at least 200 ohm | 233.9 | 250.7 | 234.0 | 229.2 | 39,221 um² |
| opamp | signoff/opamp.toml | input-referred offset in its TIA, 20 seeds at tt, at most 3 mV | 0.54 (worst seed) | | | | 73,560 um² |
| tia_feedback | signoff/tia_feedback.toml | feedback pole, 1.0 to 1.7 MHz | 1.294 | 1.079 | 1.061 | 1.603 | 359,040 um² |
| bias | signoff/bias.toml | op-amp bias current, 18.5 to 25 uA | 21.77 | 19.75 | 20.16 | 23.48 | 10,839 um² |

These figures come from `signoff run` on each configuration in the work tree of commit COMMIT_HERE, and every configuration ended SIGNOFF PASS except signoff/tia_feedback.toml. Its DRC fails the kit's rule MIM.gR, a recommended total of 174,800 um² of MIM per chip, because the two 135 pF feedback capacitors need 184,737 um². The mixer's two networks need twice that, which this architecture cannot avoid (doc/failures.md), so the item stays open in signoff/pending.

![switch core](doc/switch_core.png)

The core's 16 switches, 48 um each in 16 fingers, stand in two rows with a dummy at each row end. The upper row holds the RF+ paths in window order W0 W1 W3 W2 and the lower row the RF- paths in order W2 W3 W1 W0, so the I windows (W0, W2) and the Q windows (W1, W3) share one centre in both directions. Every path is an RF-side switch beside its baseband-side switch, joined by one strap. The four LO lines run the full length above and below the rows on Metal4 and join on Metal5 at the left edge, where the buffers meet them. Every LO line runs between two grounded shield lines, 0.8 um from each, on both Metal4 channels and on its Metal5 join, and the lower channel holds the lines in the reverse order of the upper one. So every line sees the same neighbours and the same riser length. In `make extracted` at commit 16fcce7 each carries 64.1 to 64.4 fF of wiring, where the unshielded lines of commit d193538 carried 62.2 (gate_ip), 80.5 (gate_in), 80.1 (gate_qp) and 64.1 fF (gate_qn). The shields reach vss through the dummies' straps and the Metal5 shields between the joins. Each LO line drives two RF-side and two baseband-side gates. The RF and baseband lines share the channel between the rows.

![LO buffer](doc/lo_buffer.png)

One LO buffer layout serves all four phases. Its columns are, from the left, the enable inverter, the NOR's enable devices, the NOR's LO devices, the second stage and the output stage. The output leaves on Metal3 at the right edge.

![Gm](doc/gm.png)

The Gm's input pair stands in two rows of eight-finger units, ABBAABBA over BAABBAAB, with dummies at the row ends, and the PMOS feeds above it in the same way. The degeneration halves are eight units in one row under the pair, and the feed resistors eight units under the supply rail, each interleaved ABBAABBA. The drains run in the channel between the pair's rows, and every line of the pair is 3.4 um wide, twice the width that 3.3 mA needs. The output coupling capacitors sit on the left edge, where out_p and out_n face the core's RF pins, and the input coupling capacitors on the right edge beside rf_p and rf_n. Each drain carries 169 fF of wiring, so the drawn Gm's output impedance is about 20% below the schematic's.

![op-amp](doc/opamp.png)

The op-amp's input pair is one common-centroid array of ten-finger units in ABBA rows with dummies, beside its tail. The first-stage loads, the trim loads and the output stages are mirrored left and right about the centre line, the p side on one half and the n side on the other, and so are the Miller capacitors, each drawn as two units under the kit's largest MIM, and the nulling resistors. The sense and reference dividers of the common-mode loop stand side by side, drawn alike. The inputs leave at the bottom edge, toward the core, and the outputs at the top, toward the feedback network. The extraction adds 2.9 pF of wiring, most of it on the tail and the pair's drains, and the TIA's differential phase margins fall by about 2 degrees against the schematic.

![TIA feedback network](doc/tia_feedback.png)

Each 135 pF feedback capacitor is 108 units of 28.82 um, and the 216 units stand in 9 rows of 24, placed so that both capacitors share the array's centre in both directions. The feedback and common-mode resistors are mirrored about the centre line, with the input capacitor on it. The inputs leave on the left edge and the outputs on the right.

![bias](doc/bias.png)

In the bias, the beta multiplier's NMOS pair and the op-amp reference's sense device are one array of four-finger units with dummies, the PMOS mirror pairs are interleaved ABBA, and the op-amp reference's drive device and its two output copies stand in one interleaved row. The long resistors are straight segments of 20 um in series, in one guard ring each. The start-up branch, the enable clamps and the output switches stand in the row beside them.

DRC runs the kit's KLayout rules except density and antennas, and LVS runs Magic and netgen. signoff/switch_core.toml also holds a planted fault, two LO gates swapped in the drawn core, which LVS must refuse.

## Running it

You need `signoff`, the project's sign-off command, which is installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off. You also need ngspice 45, Magic, netgen, KLayout, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with pip.

Two commands cover a new machine. The first installs the Python packages, draws and extracts the layouts, and runs the whole mixer at the typical corner, printing its gain, sideband ratio and power. The second installs the same packages and runs the measurement tests.

```
make mixer
make test
```

`make bench BENCH=tia_loop CORNER=slow_cold` runs one bench at one corner, and `make signoff` runs every row at every corner it is judged at. `make crossed BENCH=tia_ac` runs a bench at the crossed corners of doc/corners.md, `make study BENCH=core_impedance CORNER=tt` runs a bench that CI does not run, `make noise_injection` checks the noise referral, and `make blocker_study` runs the blocker side study at slow_cold and writes doc/blocker_study.csv (20 whole-mixer runs, six at a time). `make pictures` redraws the layout pictures in doc/, and `make plots` reruns the simulations behind the datasheet's plots and redraws them into doc/plots/, together with the model's blocker and two-tone sweeps in doc/model_sweep.csv.

Two targets hold the model to longer transistor records than CI can afford. Neither runs in CI.

| target | what it runs | writes | time at 3 cores |
|---|---|---|---|
| `make two_tone` | a 3.7 us two-tone record of the whole mixer at tt and slow_cold, tones at -20 dBm each 5.3 and 10.3 MHz above the LO, beside a tone run for the gain at 300 kHz, then the `model` bench at both corners | doc/two_tone.csv, the transistors' IIP3 against the model's with the product's margin over the numerical floor at 700 kHz | about 2 hours |
| `make plot_blocker` | the `model` bench at slow_cold, and Gear runs of the whole mixer at slow_cold with a blocker 5 MHz above the LO at -18, -15, -12 and -9 dBm and without one | doc/plots/blocker_desense.png and doc/model_sweep.csv | about 1.5 hours |

Both come from study benches in studies/by_hand.toml, which scripts/transistor_records.py runs. `WORKERS=2` caps the runs that each bench keeps going at once (3 by default), and the model bench reads the same cap from `MODEL_BENCH_WORKERS`. `.ci/run` is what CI runs: it installs what it needs, runs `make test`, draws and extracts the layouts, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Benches

| bench | what it measures | corners |
|---|---|---|
| gain | conversion gain at the LO frequency from the I and Q levels before and after a 180 degree step of the RF phase, each extrapolated to its settled value, which stops on a schematic core | all |
| blocker | a command bench (scripts/blocker_bench.py) that runs benches/blocker.sp quiet and under a -12 dBm available blocker 5 MHz from the LO side by side, both with Gear, and prints the change of the settled gain of a wanted tone at the LO, its Gm, core and TIA shares, the blocker levels into the core and at the TIA inputs, and the peak swings. It stops on a schematic core. The specification's row takes the blocker above the LO and blocker_desense_below takes it below | slow_cold |
| function | gain and sideband ratio of I + jQ for a tone 300 kHz above the LO, from a least-squares fit of the tone, its level and the TIA's settling tail to the outputs averaged over each LO period | all |
| iq_mismatch | image rejection from the mismatched LO path and TIA gains, 20 seeds | tt |
| tia_ac | TIA -3 dB bandwidth, driven through the core's lowest and highest baseband resistance | all |
| tia_loop | differential and common-mode loop phase margins, with both source resistances | all |
| inband_level | largest fall of the TIA output over a DC sweep of the core current from the equivalent of -40 to -10 dBm | slow_cold |
| noise | input-referred noise at 300 kHz, an estimate from .noise with the switches held in W0, the RF part referred by the current it drives into the TIA inputs | tt |
| power | supply power with the LO running | tt |
| disabled | supply current with en low and the LO running, and with the LO parked at mid-supply | all |
| lo_windows | gate duty, edges and the gaps between adjacent windows, on the buffers and core alone | all |
| startup | bias and output settling after a supply ramp, after enable returns with the outputs held high, and after the outputs are forced high and released with the bias running, with each block's current and the settled levels checked | all |
| path_resistance | on-resistance of a closed path of the drawn core | all |
| model | a command bench (scripts/model_bench.py) that simulates the gm block's two-tone response into a stand-in of the core, the TIA's transimpedance and the whole mixer at two in-band levels and with a tone 300 kHz above the LO. For its blocker row, which sets model_blocker, it adds the whole mixer under a blocker 5 MHz above and below the LO at -15 and -12 dBm and a quiet run, through benches/blocker.sp. It fits the model's coefficients, runs the model in Icarus, and prints the gain error against the transistors, the model's IIP3 and, for the blocker row, the model's blocker loss at -12 dBm against the transistors' | all |
| core_impedance | the core's baseband impedance with the LO running, which benches/parts/core_source.sp holds | by hand |
| noise_injection | tones injected at one switch and one degeneration half against the .noise referral | by hand |
| blocker_side | the wanted tone's settled level under the blocker, with the Gm, the op-amps or the TIAs' output common mode replaced by stand-ins (benches/parts/linear_blocks.sp) or the windows reversed, and the blocker current into the core and its levels at the RF nodes and the TIA inputs | by hand |
| tia_common_mode | the I and Q TIAs driven by a DC wanted current and a baseband blocker in quadrature, with the output common-mode impedance and ripple at twice the blocker offset | by hand |

Every bench except `model` and `blocker` is a plain ngspice deck in benches/. Those two write their decks from benches/blocker.sp and the templates in benches/model/, behind the corner's models and netlists that signoff hands them. The LO comes from 50 ohm sources as full-swing sines, RF from a 100 ohm differential source, and each output carries 2 pF. Decks that need more than ngspice's measures hand their records to the scripts in scripts/, which tests/ covers.

## Simulation time

A whole-mixer transient costs about 1.5 to 2.5 ms per Newton iteration, most of it in the PSP model. The long decks therefore keep their records short and choose their integration by what they measure. `gain` and `blocker` extrapolate each level to its settled value from three window means, so they need not wait out the TIA's settling. `function` fits the TIA's settling tail with its tone. `gain`, `noise` and `power` read magnitudes only and integrate with trapezoids at a wide truncation tolerance, a third of Gear's Newton iterations. `function` and the model bench's tone run take trapezoids with steps of at most 25 ps, which keep the I and Q windows in step. Every run of benches/blocker.sp keeps Gear, because trapezoids rang under the blocker and read 0.08 dB more gain in the quiet run. doc/failures.md gives the comparisons with Gear behind each choice. `blocker` runs its quiet run and the blocker on each side at once, and the `model` bench runs its whole-mixer and block runs at once, so each bench lasts about as long as its longest run.

The clean-clone run of commit c623772 took these times, read from each run's log, with every core busy and more runs than cores:

| deck | simulated time | integration | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| gain | 1.0 us | trapezoids, trtol 20 | 368 s | 334 s | 323 s | 387 s |
| function | 1.3 us | trapezoids, 25 ps steps | 791 s | 613 s | 500 s | 669 s |
| blocker, quiet and each side | 1.0 us | Gear | | 1050 to 1102 s | | |
| noise | 1.5 us, the held .noise and the offset sweep | trapezoids, trtol 20 | 766 s | | | |
| power | 0.5 us | trapezoids, trtol 20 | 186 s | | | |
| iq_mismatch, each of 20 seeds | two 8.7 ns windows | Gear, 2 ps steps | 73 to 101 s | | | |
| model, small in-band level | 0.7 us | trapezoids, trtol 20 | 274 s | 228 s | 198 s | 326 s |
| model, large in-band level | 0.7 us | trapezoids, trtol 20 | 334 s | 299 s | 284 s | 300 s |
| model, tone at 300 kHz | 1.2 us | trapezoids, 25 ps steps | 757 s | 684 s | 649 s | 792 s |
| model, gm block, each of three levels | 0.3 us | Gear, 20 ps steps | 37 to 39 s | 34 to 42 s | 30 to 41 s | 28 to 38 s |
| model, blocker row, quiet and -15 and -12 dBm on each side | 1.0 us | Gear | | 620 to 663 s | | |

Every other deck took 90 s or less. The whole `.ci/run` took 46 minutes 36 s of wall time on 8 cores: 1968 s for the rows of signoff/quadmix.toml, 686 s for its planted faults, and under three minutes for the rest. That is over the 30 minutes aimed at, and the Gear runs, `function`, `noise` and the model's tone runs took longer than ten minutes under that load, so signoff/pending lists both as deck_time. The rows' runs add up to about 20,000 s, so every core stays busy until the last runs end, and 30 minutes would need about 40% less simulation. Half of it is the `model` bench, which holds the model to whole-mixer runs of its own at every corner and under the blocker (D2 in doc/design_review.rst). Two settings that shorten every run were tried with scratch configurations on the circuit before the common-mode fix, and not kept. A charge tolerance of 3e-14 or 1e-13 C, against the default 1e-14 C, cut a Gear run's time steps by up to 2.5 times but moved the blocker figure from -1.42 dB to -1.50 and -1.59 dB. The KLU solver saved nothing, because the PSP model takes 90% of each run.

## Documents

- doc/datasheet.md: the block's ports, operating conditions, results per corner, LO requirements, main curves and the model.
- doc/design_review.rst: the reviews of the plan, of the first cut and of the finished specification, their findings and the runs that cover them.
- doc/corners.md: the crossed corners and what each block read there.
- doc/porting.md: what changed from the 0.18 um, 1.8 V design and why.
- doc/failures.md: design failures met on the way, with their causes and fixes.
- doc/blocker_study.csv: the blocker side study's gain changes and blocker levels, written by `make blocker_study`.
- doc/two_tone.csv: the transistors' two-tone IIP3 against the model's, written by `make two_tone`.
- signoff/pending: every row, cell and fault not met or not built yet, with its reason and best figure.
