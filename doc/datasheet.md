# mbaza-quadmix datasheet

mbaza-quadmix is the receive down-converter of a 920 MHz IEEE 802.15.4g SUN OFDM radio on IHP SG13G2, built from sg13_lv devices at 1.2 V. It takes the LNA's differential RF output and gives differential I and Q baseband voltages. A degenerated NMOS transconductor turns the RF voltage into current, a core of stacked NMOS switches steers that current into an I and a Q transimpedance amplifier, and four LO buffers turn a quadrature sine LO into the switch gate clocks. Each path has two series switches, one clocked by I and one by Q, so it conducts for an effective 25% of the LO period and the current gain from RF to baseband is sqrt(2)/pi. A bias block with an enable powers the transconductor and both TIAs.

The block is analog only. It contains no logic, so it has no logic bench, reset test or OpenROAD flow.

## Ports

| port | direction | description |
|---|---|---|
| rf_p, rf_n | input | RF from the LNA, AC coupled inside through 5 pF |
| lo_ip, lo_in, lo_qp, lo_qn | input | quadrature LO, see the LO requirements below |
| bb_ip, bb_in | output | I baseband, differential, for a load of 2 pF on each pin |
| bb_qp, bb_qn | output | Q baseband, differential, for a load of 2 pF on each pin |
| en | input | high runs the block, low removes every bias current and holds every switch gate low |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| LO frequency | 920 MHz |
| RF source | 100 ohm differential |
| baseband load | 2 pF on each output pin |
| output common-mode level | 0.26 to 0.40 V over the corners, set inside |
| conversion gain | differential output voltage over the differential voltage at rf_p and rf_n |
| available power | from the 100 ohm differential source, so -12 dBm is 0.225 V peak differential at a high-impedance input |

The corners that every row is judged at are these:

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow_cold | slow | 1.08 V | -20 C | worst case |
| slow_hot | slow | 1.08 V | 85 C | worst case |
| fast_cold | fast | 1.32 V | -20 C | best case |

doc/corners.md gives the crossed corners, which are run by hand.

## Using the block

Drive en high with the supply up. The bias starts by itself and settles within 1.7 us at every corner, after a supply ramp and after en returns (the `startup` row below). With en low the switch gates stay low, and with the LO running the block draws under 2 uA at the four corners of the results table. Leakage raises the current at 85 C and 1.32 V. There it is not under 2 uA with fast or slow devices or the kit's mixed corners fs and sf, and it is highest with fast devices.

Feed the LO as four full-swing sines and the RF through the LNA's differential output. The wanted channel appears as a tone in I + jQ at its offset above the LO, so a tone at f_LO + 300 kHz comes out at +300 kHz. The outputs sit at a common-mode level of their own. Every result below is with 2 pF on each output and no DC path, and a heavier load has not been simulated.

## LO requirements

| parameter | requirement |
|---|---|
| waveform | sine from 0 to vdd, centred at vdd/2, from a 50 ohm source on each pin |
| slope at mid-supply | 3.42 V/ns at 1.2 V (3.11 V/ns at 1.08 V, 3.73 V/ns at 1.32 V) |
| phase order | lo_in 180 degrees from lo_ip, lo_qp 90 degrees behind lo_ip, lo_qn 180 degrees from lo_qp |
| frequency | 920 MHz |

Each buffer inverts, so the I+ switches are clocked from lo_in, and so on for each phase. The buffers' first stage sets each gate clock's duty from the sine's crossing of its own threshold, so the gaps between adjacent conduction windows depend on the LO's slope. With the sines above, the least gap on the drawn buffers and core is 11.4 ps at fast_cold and 34.6 ps at slow_cold, and 5.4 ps at the worst of 20 mismatch seeds at fast_cold. A slower or distorted LO narrows the gaps at the fast corner first, and an overlap lets I and Q conduct together. If Q leads I instead of lagging it, the wanted channel lands at the negative offset in I + jQ, which is the image.

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 76271da, which ran `signoff run` on every configuration in signoff/. The source column says what was simulated. "Extracted" is the whole mixer, or the TIA in the TIA benches, with every leaf block drawn and extracted and the lines between blocks on estimated loads. "Model" is model/quadmix.sv with coefficients from block runs at the same corner.

| row | limit | source | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|
| conversion gain, RF at the LO frequency | 12 to 16 dB | extracted | 14.59 | 13.66 | 13.82 | 14.98 | met |
| gain change under a -12 dBm blocker 5 MHz above the LO | at least -1 dB | extracted | | -0.61 | | | met |
| gain change under a -12 dBm blocker 5 MHz below the LO | at least -1 dB | extracted | | -0.78 | | | met |
| image rejection, worst of 20 mismatch seeds | at least 30 dB | extracted | 39.4 | | | | met |
| TIA -3 dB bandwidth, 888 / 1210 ohm core source | 0.9 to 1.8 MHz | extracted | 1.264 / 1.270 | 1.055 / 1.060 | 1.034 / 1.040 | 1.571 / 1.577 | met |
| input-referred noise at 300 kHz, .noise estimate | at most 4.0 nV/rtHz | extracted | 3.94 | | | | met |
| power with the LO running | at most 18 mW | extracted | 16.92 | | | | met |
| gain at 300 kHz offset | 12 to 16 dB | extracted | 14.45 | | | | met |
| sideband ratio of I + jQ at 300 kHz offset | at least 30 dB | extracted | 52.4 | 50.4 | 47.3 | 46.0 | met |
| TIA differential phase margin, 888 / 1210 ohm | at least 60 deg | extracted | 74.8 / 73.1 | 78.4 / 76.6 | 77.5 / 75.3 | 72.5 / 71.0 | met |
| TIA common-mode phase margin | at least 45 deg | extracted | 71.7 | 72.9 | 78.3 | 70.1 | met |
| bias start-up | at most 20 us | extracted | 1.39 | 1.68 | 1.80 | 1.21 | met |
| model gain against the transistors at 300 kHz | at most 0.5 dB | model against extracted | 0.14 | 0.02 | 0.03 | 0.11 | met |
| model IIP3, tones at 5.3 and 10.3 MHz | at least -4 dBm | model | 6.77 | 4.69 | 6.47 | 6.99 | met |
| model IIP3, stretch | at least 0 dBm | model | 6.77 | 4.69 | 6.47 | 6.99 | met |
| noise, stretch | at most 3.0 nV/rtHz | extracted | 3.94 | | | | not met |
| least gap between adjacent LO windows | at least 0 ps | extracted | 18.82 | 34.36 | 33.48 | 11.29 | met |
| least gap between adjacent LO windows, worst of 20 mismatch seeds | at least 0 ps | extracted | | | | 5.27 | met |
| supply current with en low and the LO running | at most 10 uA | extracted | 1.20 | 0.16 | 1.81 | 1.00 | met |
| TIA output fall over an in-band DC sweep | at most 5 mV | extracted | | 3.46 | | | met |
| model's cubic fit against the gm block's own IIP3 | at most 1 dB | model against extracted | 0.19 | 0.15 | 0.22 | 0.15 | met |
| model's gain change against the transistors' under a -12 dBm blocker, worse of the two sides | at most 0.3 dB | model against extracted | | 0.22 | | | met |
| closed-path on-resistance of the core | at most 70 ohm | drawn core | 38.7 | 64.7 | 66.7 | 28.0 | met |
| Gm output impedance per side at 920 MHz | at least 200 ohm | drawn Gm | 233.9 | 250.7 | 234.0 | 229.2 | met |
| op-amp input-referred offset in its TIA, worst of 20 seeds | at most 3 mV | drawn op-amp | 0.54 | | | | met |
| feedback network pole | 1.0 to 1.7 MHz | drawn network | 1.294 | 1.079 | 1.061 | 1.603 | met |
| op-amp bias current | 18.5 to 25 uA | drawn bias | 21.77 | 19.75 | 20.16 | 23.48 | met |

The model rows judge the model without the core's blocker terms, which the bench fits only in its run for the blocker row. With them, the model's IIP3 at slow_cold read 4.11 dBm before the Gm, op-amps, feedback networks and bias were drawn (Model, below).

Every row of the specification is met, and only the noise stretch row is not. The blocker loss was once larger above the LO than below it, because the op-amps' common-mode loop read each output through a sense device of its own and turned the blocker's differential swing into a false common mode (doc/failures.md). The sideband ratio is taken without mismatch and moves with the integration method, so it shows the quadrature order with margin, and the image from mismatch is the image-rejection row.

## Main curves

Each plot below is made by `make plots` (or its own target) from fresh simulations, and its footer names the make target, the commit and the simulation command that made it.

![baseband response](plots/baseband_response.png)

The TIA's transimpedance with the core's highest baseband source resistance, 1210 ohm, at three corners (`make plot_response`, the `tia_ac` bench). The -3 dB frequency moves from 1.06 MHz at slow_cold to 1.58 MHz at fast_cold, with the feedback resistor and capacitor.

![gain change against blocker level](plots/blocker_desense.png)

The gain change of a -40 dBm wanted tone at the LO against the level of a blocker 5 MHz from the LO, at slow_cold (`make plot_blocker`). The curves are the model on each side, with the coefficients of the bench's blocker-row run, which carry the core's terms (doc/model_sweep.csv). The squares are Gear runs of the whole mixer with the extracted core and buffers, blocker above the LO, from `signoff sim studies/by_hand.toml blocker_levels --corner slow_cold`. Both runs were made at commit 4e5ed8d, and the curves were redrawn at commit 7dac2e3 once the target took the blocker-row coefficients. They predate the drawing of the Gm, op-amps, feedback networks and bias, which moved the blocker figures at -12 dBm to -0.61 dB above the LO and -0.78 dB below it in CI, and they have not been redrawn.

| blocker above the LO | -18 dBm | -15 dBm | -12 dBm | -9 dBm |
|---|---|---|---|---|
| transistors, dB | -0.08 | -0.25 | -0.56 | -1.30 |
| model, dB | -0.13 | -0.26 | -0.50 | -1.03 |

The model follows the transistors within 0.06 dB up to -12 dBm, the level that the model_blocker_agreement row judges, and understates the loss beyond it, by 0.27 dB at -9 dBm. On the transistors the loss reaches 1 dB near -10 dBm.

![image rejection](plots/image_rejection.png)

Image rejection of each of the 20 fixed-seed mismatch samples at tt (`make plot_image`, the `iq_mismatch` bench), from the mismatched LO path and TIA gains. The worst, seed 9, reads 39.5 dB in the plot's own run, before the LO lines were shielded, and 38.7 dB in the clean-clone run of commit c623772, after the op-amps took one common-mode sense node.

![noise](plots/noise.png)

The input-referred noise estimate against baseband offset at tt (`make plot_noise`, the `noise` bench). The RF part is flat, and the baseband part rises toward low offsets with the flicker noise of the op-amp's input pair. The estimate exceeds 4.0 nV/rtHz below about 230 kHz and is lowest, 3.72 nV/rtHz, near 1.3 MHz. The specification holds it at 300 kHz only. At each offset the conversion gain measured at 300 kHz is scaled by the TIA's own response there, so the curve is an estimate in the same sense as the row.

## Layout

Every leaf block is drawn, and the whole mixer is simulated from their extractions. The lines between blocks keep estimated loads of 30 fF each until the top level is drawn. The pictures come from `make pictures`.

| block | area | what its layout holds |
|---|---|---|
| switch_core | 3128 um² | 16 switches in two rows, I and Q windows about one centre, each LO line between two grounded shields |
| lo_buffer (one of four) | 411 um² | five columns from the enable inverter to the output stage, output at the right edge |
| gm | 39,221 um² | pair, feeds and resistors interleaved about one centre with dummies, outputs on the side that faces the core |
| opamp (one of two) | 73,560 um² | input pair in one common-centroid array, both halves mirrored about the centre line |
| tia_feedback (one of two) | 359,040 um² | each 135 pF capacitor in 108 units, both about one centre |
| bias | 10,839 um² | mirrors and the op-amp reference interleaved with dummies, start-up and clamps beside them |

The feedback networks hold 184,737 um² of MIM each, more than the kit's recommended total for a chip (rule MIM.gR, 174,800 um²). The 1.3 MHz pole with 900 ohm needs that capacitance, so a chip that uses this block must allow for it.

![switch core](switch_core.png)

![LO buffer](lo_buffer.png)

![Gm](gm.png)

![op-amp](opamp.png)

![TIA feedback network](tia_feedback.png)

![bias](bias.png)

## Model

model/quadmix.sv is a real-number SystemVerilog model of the whole block. It works on the complex envelope of the differential RF voltage at the block input, taken about the LO frequency, and gives the differential I and Q outputs. It runs in Icarus Verilog (`iverilog -g2012`), one step per rising clock edge, and model/quadmix_bench.sv shows how to drive it.

| port | direction | description |
|---|---|---|
| clock | input | one model step per rising edge |
| rf_i, rf_q | input, real | real and imaginary parts of the RF envelope at rf_p minus rf_n, in V |
| bb_i, bb_q | output, real | bb_ip minus bb_in and bb_qp minus bb_qn, in V |
| STEP_S | parameter | the time of one step, 1 ns by default |

Each step applies, in order:

1. the transconductor, i = g1 x + g3 |x|^2 x, with the drive magnitude held at the cubic's turning point;
2. the switch core, which multiplies the current by sqrt(2)/pi, by its measured loss L and by 1 + e p + o q, where p = |i|^2 and q is p weighted by the envelope's frequency over 5 MHz, so that a lone tone 5 MHz above the LO has q = p and one 5 MHz below has q = -p;
3. the TIA, a single pole of gain R at the frequency fp, held exactly over one step;
4. the TIA's output limit, a hard clip of each output at plus or minus its level.

The even term e is the core's compression in the power of the Gm's current, and the odd term o is the part of it that depends on the blocker's side. Together they carry the loss that the switches and their interaction with the TIAs add under a blocker.

The bench sets every coefficient before the first clock, from plusargs. Each comes from a simulation at the corner you model:

| coefficient | from | method |
|---|---|---|
| gm_linear, gm_cubic (g1, g3, complex) | the gm block alone, with its bias, into a resistor and a capacitor per side that stand for the core's input impedance, read from the whole mixer at -30 dBm | two tones at 915 and 925 MHz at -25, -20 and -15 dBm each, a least-squares fit of both tones and both third-order products |
| gm_limit_v | the same fit | the drive at which the cubic turns over |
| tia_gain_ohm, tia_pole_hz | the TIA alone, driven by a current through the core's baseband source impedance | a single-pole fit of its transimpedance from 10 kHz to 3 MHz |
| core_loss (L, complex) | the whole mixer at -30 dBm, RF at the LO frequency, every block drawn and extracted | the settled I and Q levels over g1, sqrt(2)/pi and R |
| core_even, core_odd (e, o) | the whole mixer at slow_cold with a -40 dBm tone at the LO, without a blocker and with a -15 dBm blocker 5 MHz above and 5 MHz below the LO | Newton steps on the model until its gain change matches the transistors' on both sides within 0.002 dB |
| tia_limit_v | the whole mixer, RF at the LO frequency, driven to 1.2 V without a limit, 2.8 to 5.8 dB past where the TIA's output stops rising in a DC sweep | the level at which the model's settled output matches the transistors' |

The blocker runs are made only in the bench's run for its blocker row, which sets model_blocker and is judged at slow_cold, where the specification judges the blocker. Every other run, the planted degeneration fault's too, leaves e and o at zero, so the model_iip3 and model_gain_agreement rows judge the model without them. The blocker runs use benches/blocker.sp, the blocker bench's own deck, with Gear in every run. That run leaves out the tone run at 300 kHz, which only the gain rows read, and takes the input divider from the -30 dBm level run instead.

The `model` bench makes all of these runs at the corner it is given, writes the coefficients into coefficients.txt in its run folder, and then holds the model to the transistors. A tone 300 kHz above the LO at -40 dBm gives the gain of the whole mixer, every block drawn and extracted, and the model must agree within 0.5 dB. Two tones 5.3 and 10.3 MHz above the LO at -30 dBm each give the model's third-order product at 300 kHz, from which the bench prints the IIP3 in available power. It also checks that the fitted cubic reproduces the gm block's own two-tone IIP3 at -25 dBm within 1 dB. For the blocker row it runs the whole mixer once more on each side with the blocker at -12 dBm, and the model's gain change must agree with the transistors' within 0.3 dB on both sides (row model_blocker_agreement). These -12 dBm runs take no part in the fit.

The figures below come from the model run of `make plot_blocker`, `MODEL_BENCH_WORKERS=3 signoff sim signoff/quadmix.toml model --corner slow_cold --out build/plots/blocker_model`, at commit 4e5ed8d. The other corners' coefficients come from the same bench in CI, and the datasheet lists the slow_cold ones, where the blocker is judged.

| coefficient or figure | slow_cold |
|---|---|
| core input impedance per side, ohm | 83.5-21.8j |
| g1 of the gm block into that stand-in, mS | 5.50 |
| gm block's own IIP3 at -25 dBm per tone, dBm | 4.96 |
| IIP3 of the fitted cubic, dBm | 4.82 |
| core loss, dB | -0.02 |
| e, per mA² | -0.0080 |
| o, per mA² | 0.0035 |
| TIA gain, ohm | 1953 |
| TIA pole, MHz | 1.055 |
| TIA output limit, V | 0.598 |
| transistor gain at 300 kHz, dB | 13.36 |
| model gain at 300 kHz, dB | 13.33 |
| model IIP3, dBm | 4.11 |

With the Gm in its real load the core's loss is close to 0 dB (it was -0.88 dB into 50 ohm), so the current division between the Gm and the core sits in g1. The gain change under the blocker reads:

| blocker | transistors | model | difference |
|---|---|---|---|
| -15 dBm, 5 MHz above the LO (fit) | -0.249 | -0.250 | 0.001 |
| -15 dBm, 5 MHz below the LO (fit) | -0.314 | -0.316 | 0.002 |
| -12 dBm, 5 MHz above the LO | -0.560 | -0.500 | 0.059 |
| -12 dBm, 5 MHz below the LO | -0.662 | -0.629 | 0.033 |

With e and o at zero the model loses 0.18 dB at -15 dBm on either side, from the Gm's cubic alone, so the core's terms carry the remaining 0.07 dB above and 0.13 dB below the LO. The model understates the loss at -12 dBm by 0.06 dB above the LO and 0.03 dB below it.

scripts/model_sweep.py runs longer records on the coefficients that a bench run wrote, and `make plot_blocker` writes them into doc/model_sweep.csv. The blocker sweeps, on each side of the LO, are the curves in the plot above. The two-tone sweep has tones at 5.3 and 10.3 MHz from -40 to -10 dBm each.

`make two_tone` holds the model's IIP3 to 3.7 us two-tone records of the transistors, tones at -20 dBm each 5.3 and 10.3 MHz above the LO, and writes doc/two_tone.csv. The transistor records behind the table below are its first step at commit 44bd8b7, and the model figures come from `signoff sim signoff/quadmix.toml model` at commit 4e5ed8d, without the core's blocker terms.

| corner | transistors, dBm | model, dBm | product above the floor at 700 kHz, dB |
|---|---|---|---|
| tt | 7.98 | 6.88 | 16.5 |
| slow_cold | 3.34 | 4.81 | 28.4 |

With its blocker terms the model reads 4.11 dBm at slow_cold, 0.77 dB above the transistors. At tt, where the core keeps a constant conversion, the model reads 1.10 dB below the transistors. Its intercept comes from the gm block's own cubic in a stand-in of the core's input impedance at the wanted frequency (7.08 dBm at tt), and the whole mixer is 0.9 dB more linear than that.

Note the model's limits. The core's terms are memoryless, so the same terms that carry the blocker loss also make third-order products. They are small now that the op-amps sense their common mode at one node, so the model with them stays within 1 dB of the transistors' intercept at slow_cold. The odd term is linear in the blocker's offset, so it holds near 5 MHz only. Outside the bench's run for the blocker row the core's conversion is constant. The model has no noise, no I/Q mismatch and no LO path.

You can run the bench at one corner with `make bench BENCH=model CORNER=slow_cold`, and `scripts/model_sweep.py` runs longer records on the coefficients that it wrote.
