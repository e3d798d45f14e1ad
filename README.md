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

The figures below come from the clean-clone `.ci/run` of commit 76271da, with an empty HOME, which ran `signoff run` on every configuration in signoff/. The source column says what each figure was simulated on. "Extracted" means the whole mixer, or the TIA in the TIA benches, with every leaf block drawn and extracted, and only the lines between blocks on estimated loads. Every bench of the whole mixer (gain, blocker, function, power, noise, disabled, startup, lo_windows, iq_mismatch, inband_level and the whole-mixer runs of model) and the TIA benches (tia_ac, tia_loop) simulate those extractions. "Model" means the real-number model in model/quadmix.sv, with coefficients from block runs at that corner.

That run ended SIGNOFF PASS for signoff/quadmix.toml and for the configurations of the switch core, LO buffer, Gm, op-amp and bias, with every planted fault caught. signoff/tia_feedback.toml ended SIGNOFF OPEN on its one pending DRC item (the Layout section).

| row | limit | source | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|
| conversion gain | 12 to 16 dB | extracted | 14.59 | 13.66 | 13.82 | 14.98 | met |
| blocker desense, 5 MHz above the LO | at least -1 dB | extracted | | -0.61 | | | met |
| image rejection, worst of 20 seeds | at least 30 dB | extracted | 39.4 | | | | met |
| TIA bandwidth, 888 / 1210 ohm source | 0.9 to 1.8 MHz | extracted | 1.264 / 1.270 | 1.055 / 1.060 | 1.034 / 1.040 | 1.571 / 1.577 | met |
| input-referred noise at 300 kHz (.noise estimate) | at most 4.0 nV/rtHz | extracted | 3.94 | | | | met |
| power | at most 18 mW | extracted | 16.92 | | | | met |
| function gain at 300 kHz offset | 12 to 16 dB | extracted | 14.45 | | | | met |
| function sideband ratio | at least 30 dB | extracted | 52.4 | 50.4 | 47.3 | 46.0 | met |
| TIA differential phase margin, 888 / 1210 ohm | at least 60 deg | extracted | 74.8 / 73.1 | 78.4 / 76.6 | 77.5 / 75.3 | 72.5 / 71.0 | met |
| TIA common-mode phase margin | at least 45 deg | extracted | 71.7 | 72.9 | 78.3 | 70.1 | met |
| bias start-up | at most 20 us | extracted | 1.39 | 1.68 | 1.80 | 1.21 | met |
| model gain agreement at 300 kHz | at most 0.5 dB | model against extracted | 0.14 | 0.02 | 0.03 | 0.11 | met |
| model IIP3 | at least -4 dBm | model | 6.77 | 4.69 | 6.47 | 6.99 | met |

The design adds rows of its own, in the same configuration and in the drawn blocks' configurations (the Layout section gives the blocks' own rows):

| row | limit | source | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|
| blocker desense, 5 MHz below the LO | at least -1 dB | extracted | | -0.78 | | | met |
| model's blocker loss against the transistors', -12 dBm above and below the LO, worse side | at most 0.3 dB | model against extracted | | 0.22 | | | met |
| LO window gap | at least 0 ps | extracted | 18.82 | 34.36 | 33.48 | 11.29 | met |
| LO window gap, worst of 20 seeds | at least 0 ps | extracted | | | | 5.27 | met |
| disabled supply, LO running | at most 10 uA | extracted | 1.20 | 0.16 | 1.81 | 1.00 | met |
| TIA in-band level fall | at most 5 mV | extracted | | 3.46 | | | met |
| model's cubic fit against the gm block's own IIP3 | at most 1 dB | model against extracted | 0.19 | 0.15 | 0.22 | 0.15 | met |

Against the clean-clone run of commit c623772, where only the core and buffers were drawn, the figures that moved most are the blocker rows, from -0.53 to -0.61 dB above the LO and from -0.64 to -0.78 dB below it, the model's blocker agreement, from 0.06 to 0.22 dB, and the TIA's differential phase margin, down by about 2 degrees. The blocker bench splits the loss above the LO into -0.62 dB in the Gm and +0.01 dB in the core, and below it into -0.66 and -0.11 dB. Runs with one block at a time back on its schematic put most of the move below the LO on the drawn Gm, whose drains carry 169 fF of wiring where the schematic assumed 40 fF: with the schematic Gm both sides read -0.57 dB (doc/failures.md). The model, whose core terms are fitted at -15 dBm, shows less loss at -12 dBm below the LO than its own transistor run (-0.58 against -0.80 dB). Noise rose from 3.91 to 3.94 nV/rtHz and the gain moved by at most 0.14 dB.

The drawn buffer reads wider gaps with the schematic core as its load, because that core has none of the LO lines' wiring capacitance. The row on the drawn buffers and core together is the one that holds for the product.

Every row of the specification is met except the noise stretch row. The blocker row was the last to be met. At slow_cold the blocker above the LO cost 1.42 dB and the one below it 0.41 dB, because the op-amps' common-mode loop sensed each output through a sense device of its own, and the sense pair's exponential law turned the blocker's differential swing into a false common mode at twice the offset. `make blocker_study` and a probe of the op-amp traced the loss there (doc/failures.md and doc/blocker_study.csv). The sense dividers now meet at one node, and the row reads the figures in the table.

The model IIP3 stretch row (0 dBm) is met at every corner. The model_iip3 and model_gain_agreement rows judge the model without the core's blocker terms, which the model bench fits only in its run for the blocker agreement row. With them the model read 4.11 dBm at slow_cold against 3.34 dBm from a transistor two-tone record, and at tt 6.88 dBm against 7.98 dBm, which misses the 1 dB aimed at by 0.1 dB (doc/two_tone.csv, signoff/pending). Those records were made at commits 44bd8b7 and 4e5ed8d, before the Gm, the op-amps, the feedback networks and the bias were drawn, and `make two_tone` has not been rerun since. The noise stretch row (3.0 nV/rtHz) is not met: it reads 3.94 (RF part 3.10, baseband part 2.43). The noise figure is an estimate from .noise with the switches held in W0, because ngspice has no periodic noise analysis, and its RF part is referred by the current that each source drives into the TIA inputs. In a run without mismatch the function sideband ratio moves with the integration method (from 36.6 to 56.5 dB at slow_cold, doc/failures.md), so it shows the quadrature order with margin rather than the circuit's own image. The image from mismatch is the image-rejection row. The crossed corners are in doc/corners.md, and doc/datasheet.md gives the block's ports, operating conditions, main curves and the model's coefficients.

The block contains no logic, so no logic bench, reset test or OpenROAD flow applies.

Three faults are planted in copies of the project, each a patch in tests/faults/ whose first lines say it is a deliberate test bug. `signoff run` applies each and checks that its row fails. The two circuit faults change the drawn block's schematic and its layout script alike, as a slip made in both would, and their builds redraw and re-extract the block, so that the whole mixer simulates the faulty extraction. The start-up device left unconnected fails bias_startup: in the clean-clone run of commit 76271da the bias did not settle within the 30 us window at slow_cold, and took 9.2, 4.7 and 15.1 us at tt, slow_hot and fast_cold. The Gm's degeneration shorted, by tying the input pair's sources to vss, fails model_iip3. In the same run the model read -8.08 dBm at tt, -8.48 dBm at slow_hot and -7.77 dBm at fast_cold, and 4.73 dBm at slow_cold, because the gm block without degeneration is no longer cubic there: the fit missed its own intercept by 15.9 dB, which the gm_fit_agreement row would refuse. The transistor gain at 300 kHz fell from 14.5 to 7.7 dB at tt. Two LO gates swapped in the drawn core fail LVS in signoff/switch_core.toml.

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

These figures come from `signoff run` on each configuration in the clean-clone `.ci/run` of commit 76271da, and every configuration ended SIGNOFF PASS except signoff/tia_feedback.toml, which ended SIGNOFF OPEN. Its DRC fails the kit's rule MIM.gR, a recommended total of 174,800 um² of MIM per chip, because the two 135 pF feedback capacitors need 184,737 um². The mixer's two networks need twice that, which this architecture cannot avoid (doc/failures.md), so the item stays open in signoff/pending.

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

Both come from study benches in studies/by_hand.toml, which scripts/transistor_records.py runs. `WORKERS=2` caps the runs that each bench keeps going at once (3 by default), and the model bench reads the same cap from `MODEL_BENCH_WORKERS`. `.ci/run` is what CI runs: it installs what it needs, runs `make test`, draws and extracts the layouts, runs `signoff run` on every configuration in signoff/, the drawn blocks' beside the whole mixer's, and prints signoff/pending.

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
| gm_output | output impedance of one side of the drawn Gm at 920 MHz, with a differential test current, its inputs on the 100 ohm source and its bias from the bias block | all |
| opamp_offset | input-referred offset of the drawn op-amp in its TIA with the feedback network, after a supply ramp, 20 seeds | tt |
| feedback_pole | frequency where the drawn feedback network's branch from an output to the opposite input turns through 45 degrees | all |
| bias_reference | the drawn bias's op-amp bias current after start-up, every output on its real load | all |
| model | a command bench (scripts/model_bench.py) that simulates the gm block's two-tone response into a stand-in of the core, the TIA's transimpedance and the whole mixer at two in-band levels and with a tone 300 kHz above the LO. For its blocker row, which sets model_blocker, it adds the whole mixer under a blocker 5 MHz above and below the LO at -15 and -12 dBm and a quiet run, through benches/blocker.sp, and leaves out the tone run. It fits the model's coefficients, runs the model in Icarus, and prints the gain error against the transistors, the model's IIP3 and, for the blocker row, the model's blocker loss at -12 dBm against the transistors' | all |
| core_impedance | the core's baseband impedance with the LO running, which benches/parts/core_source.sp holds | by hand |
| noise_injection | tones injected at one switch and one degeneration half against the .noise referral | by hand |
| blocker_side | the wanted tone's settled level under the blocker, with the Gm, the op-amps or the TIAs' output common mode replaced by stand-ins (benches/parts/linear_blocks.sp) or the windows reversed, and the blocker current into the core and its levels at the RF nodes and the TIA inputs | by hand |
| tia_common_mode | the I and Q TIAs driven by a DC wanted current and a baseband blocker in quadrature, with the output common-mode impedance and ripple at twice the blocker offset | by hand |

Every bench except `model` and `blocker` is a plain ngspice deck in benches/. Those two write their decks from benches/blocker.sp and the templates in benches/model/, behind the corner's models and netlists that signoff hands them. The LO comes from 50 ohm sources as full-swing sines, RF from a 100 ohm differential source, and each output carries 2 pF. Decks that need more than ngspice's measures hand their records to the scripts in scripts/, which tests/ covers.

## Simulation time

A whole-mixer transient costs about 1.5 to 2.5 ms per Newton iteration, most of it in the PSP model. The long decks therefore keep their records short and choose their integration by what they measure. `gain` and `blocker` extrapolate each level to its settled value from three window means, so they need not wait out the TIA's settling. `function` fits the TIA's settling tail with its tone. `gain`, `noise` and `power` read magnitudes only and integrate with trapezoids at a wide truncation tolerance, a third of Gear's Newton iterations. `function` and the model bench's tone run take trapezoids with steps of at most 25 ps, which keep the I and Q windows in step. Every run of benches/blocker.sp keeps Gear, because trapezoids rang under the blocker and read 0.08 dB more gain in the quiet run. doc/failures.md gives the comparisons with Gear behind each choice. `blocker` runs its quiet run and the blocker on each side at once, and the `model` bench runs its whole-mixer and block runs at once, so each bench lasts about as long as its longest run.

The clean-clone run of commit 76271da took these times, read from each run's log, with every core busy and more runs than cores:

| deck | simulated time | integration | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| gain | 1.0 us | trapezoids, trtol 20 | 436 s | 404 s | 401 s | 480 s |
| function | 1.3 us | trapezoids, 25 ps steps | 1270 s | 957 s | 776 s | 985 s |
| blocker, quiet and each side | 1.0 us | Gear | | 1427 to 1444 s | | |
| noise | 1.5 us, the held .noise and the offset sweep | trapezoids, trtol 20 | 1211 s | | | |
| power | 0.5 us | trapezoids, trtol 20 | 275 s | | | |
| iq_mismatch, each of 20 seeds | two 8.7 ns windows | Gear, 2 ps steps | 82 to 159 s | | | |
| model, small in-band level | 0.7 us | trapezoids, trtol 20 | 381 s | 330 s | 342 s | 441 s |
| model, large in-band level | 0.7 us | trapezoids, trtol 20 | 434 s | 409 s | 400 s | 442 s |
| model, tone at 300 kHz | 1.05 us | trapezoids, 25 ps steps | 1065 s | 903 s | 879 s | 1070 s |
| model, gm block, each of three levels | 0.3 us | Gear, 20 ps steps | 41 to 53 s | 38 to 50 s | 48 to 51 s | 44 to 50 s |
| model, blocker row, quiet and -15 and -12 dBm on each side | 1.0 us | Gear | | 1013 to 1045 s | | |

Every other deck took 160 s or less. The whole `.ci/run` took 58 minutes 43 s of wall time on 8 cores: 2717 s for the rows of signoff/quadmix.toml, 727 s for its planted faults, and about three minutes for the tests, the layouts and their extraction. The drawn blocks' own configurations ran beside the whole mixer's and ended before it.

That is over the 30 minutes aimed at, and most long runs took over ten minutes under that load, so signoff/pending lists it as deck_time. Drawing the Gm, the op-amps, the feedback networks and the bias made every whole-mixer run slower, by about 20 to 60% under load against the run of commit c623772, because their extractions add about a thousand wiring capacitors and the long resistors' series segments. The couplings under 1 fF would have made it about three times slower with the default solver, which the extraction step avoids (the Layout section and doc/failures.md). Three changes cut the work on the way: the model bench's tone run ends at 1.05 us where it ended at 1.2 us (its gain moved by 0.003 to 0.024 dB in the runs of commit c623772), the model bench's run for its blocker row leaves out that tone run, and that row stands first among the design's own, so its five Gear runs start before the short decks. Settings that shorten every run were tried and not kept. A charge tolerance of 3e-14 or 1e-13 C, against the default 1e-14 C, cut a Gear run's time steps by up to 2.5 times but moved the blocker figure from -1.42 dB to -1.50 and -1.59 dB. Trapezoids at trtol 20 in the tone run, with 25 ps steps, took 9 to 17% fewer steps but read the gain 0.01 to 0.09 dB lower. A blocker deck of 0.8 us, its tone starting at 0.3 us, moved the blocker figures by 0.04 and 0.07 dB. Steps of at most 50 ps in the tone run took as long as 25 ps, and the Gear order and Newton iteration limits changed nothing, because the truncation error sets the steps.

## Documents

- doc/datasheet.md: the block's ports, operating conditions, results per corner, LO requirements, main curves and the model.
- doc/design_review.rst: the reviews of the plan, of the first cut and of the finished specification, their findings and the runs that cover them.
- doc/corners.md: the crossed corners and what each block read there.
- doc/porting.md: what changed from the 0.18 um, 1.8 V design and why.
- doc/failures.md: design failures met on the way, with their causes and fixes.
- doc/blocker_study.csv: the blocker side study's gain changes and blocker levels, written by `make blocker_study`.
- doc/two_tone.csv: the transistors' two-tone IIP3 against the model's, written by `make two_tone`.
- signoff/pending: every row, cell and fault not met or not built yet, with its reason and best figure.
