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
| output common-mode level | 0.27 to 0.40 V over the corners, set inside |
| conversion gain | differential output voltage over the differential voltage at rf_p and rf_n |
| available power | from the 100 ohm differential source; -12 dBm is 0.225 V peak differential into the block |

The corners that every row is judged at are these:

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow_cold | slow | 1.08 V | -20 C | worst case |
| slow_hot | slow | 1.08 V | 85 C | worst case |
| fast_cold | fast | 1.32 V | -20 C | best case |

doc/corners.md gives the crossed corners, which are run by hand.

## Using the block

Drive en high with the supply up. The bias starts by itself and settles within 1.7 us at every corner, after a supply ramp and after en returns (the `startup` row below). With en low the block draws under 2 uA, even with the LO running, and the switch gates stay low.

Feed the LO as four full-swing sines and the RF through the LNA's differential output. The wanted channel appears as a tone in I + jQ at its offset above the LO, so a tone at f_LO + 300 kHz comes out at +300 kHz. The outputs sit at a common-mode level of their own and must not be loaded with more than 2 pF or a DC path.

## LO requirements

| parameter | requirement |
|---|---|
| waveform | sine from 0 to vdd, centred at vdd/2, from a 50 ohm source on each pin |
| slope at mid-supply | 3.42 V/ns at 1.2 V (3.11 V/ns at 1.08 V, 3.73 V/ns at 1.32 V) |
| phase order | lo_in 180 degrees from lo_ip, lo_qp 90 degrees behind lo_ip, lo_qn 180 degrees from lo_qp |
| frequency | 920 MHz |

Each buffer inverts, so the I+ switches are clocked from lo_in, and so on for each phase. The buffers' first stage sets each gate clock's duty from the sine's crossing of its own threshold, so the gaps between adjacent conduction windows depend on the LO's slope. With the sines above, the least gap is 4.1 ps at fast_cold and up to 24.7 ps at slow_cold, on the drawn buffers and core. A slower or distorted LO narrows the gaps at the fast corner first, and an overlap lets I and Q conduct together. If Q leads I instead of lagging it, the wanted channel lands at the negative offset in I + jQ, which is the image.

## Results

RESULTS

## Main curves

PLOTS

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
2. the switch core, which multiplies the current by sqrt(2)/pi and by its measured loss;
3. the TIA, a single pole of gain R at the frequency fp, held exactly over one step;
4. the TIA's output limit, a hard clip of each output at plus or minus its level.

The bench sets every coefficient before the first clock, from plusargs. Each comes from a block simulation at the corner you model:

| coefficient | from | method |
|---|---|---|
| gm_linear, gm_cubic (g1, g3, complex) | the gm block alone, with its bias, into 50 ohm per side | two tones at 915 and 925 MHz at -25, -20 and -15 dBm each, a least-squares fit of both tones and both third-order products |
| gm_limit_v | the same fit | the drive at which the cubic turns over |
| tia_gain_ohm, tia_pole_hz | the TIA alone, driven by a current through the core's baseband source impedance | a single-pole fit of its transimpedance from 10 kHz to 3 MHz |
| core_loss (complex) | the whole mixer at -30 dBm, RF at the LO frequency, drawn core and buffers | the settled I and Q levels over g1, sqrt(2)/pi and R |
| tia_limit_v | the whole mixer, in band, 2 to 6 dB into compression | the level at which the model's settled output matches the transistors' |

The `model` bench makes all of these runs at the corner it is given, writes the coefficients into coefficients.txt in its run folder, and then holds the model to the transistors. A tone 300 kHz above the LO at -40 dBm gives the gain of the whole mixer, with the drawn core and buffers, and the model must agree within 0.5 dB. Two tones 5.3 and 10.3 MHz above the LO at -30 dBm each give the model's third-order product at 300 kHz, from which the bench prints the IIP3 in available power. It also checks that the fitted cubic reproduces the gm block's own two-tone IIP3 at -25 dBm within 1 dB.

MODELTABLE

Note the model's limits. The gm block is fitted into a fixed 50 ohm load. In the whole mixer the core's RF input impedance rises under a strong blocker, so the Gm's current into the core falls more than its own cubic predicts, and the model shows less blocker desense than the transistors do (see the plot above). The model has no noise, no I/Q mismatch and no LO path.

You can run the bench at one corner with `make bench BENCH=model CORNER=slow_cold`, and `scripts/model_sweep.py` runs longer records on the coefficients that it wrote.
