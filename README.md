# mbaza-quadmix

mbaza-quadmix is the receive down-converter of a 920 MHz IEEE 802.15.4g SUN OFDM radio on IHP SG13G2, built from sg13_lv devices at 1.2 V. It is a current-driven quadrature passive mixer. A resistively degenerated NMOS transconductor turns the LNA's differential output into RF current, which a core of stacked NMOS switches steers into I and Q transimpedance amplifiers. Two series switches in each path take the AND of a 50% I clock and a 50% Q clock, so every path conducts for an effective 25% of the LO period. This removes I/Q crosstalk without a 25% LO generator, at a current gain of sqrt(2)/pi (*A 900 MHz Zero-IF RF Transceiver for IEEE 802.15.4g SUN OFDM Systems*, section IV, equation (1)).

```
 rf_p/rf_n ─► gm ══Cc══► switch_core ══► tia (I) ─► bb_ip/bb_in
                            ▲    ▲   ╚═► tia (Q) ─► bb_qp/bb_qn
 lo_ip lo_in lo_qp lo_qn ─► lo_buffer x4
 en ─► bias ─► gm, tia (I), tia (Q)
```

Every block is a hand-written SPICE subcircuit in cells/, with the reason for each size beside the device. The block is not drawn yet, so every figure below is from the schematic with estimated wire loads.

## Ports

| port | direction | description |
|---|---|---|
| rf_p, rf_n | input | RF from the LNA, AC coupled inside |
| lo_ip, lo_in, lo_qp, lo_qn | input | quadrature LO, 50% duty, 0 to vdd, Q lagging I by 90 degrees |
| bb_ip, bb_in, bb_qp, bb_qn | output | I and Q baseband, for a load of 2 pF each |
| en | input | high runs the block; low removes every bias current |
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |

The LO buffers invert, so the gate clock of the I+ switches comes from lo_in, and so on for each phase.

## Results

Every figure below comes from one full run of `signoff run signoff/quadmix.toml`, on the schematic with estimated wire loads. None is from an extracted layout or from the model yet. That run ended SIGNOFF OPEN: every row it missed is in signoff/pending.

| row | limit | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| conversion gain | 12 to 16 dB | 14.67 | 13.71 | 13.85 | 15.09 | met |
| blocker desense | at least -1 dB | | -1.42 | | | open |
| image rejection, worst of 20 seeds | at least 30 dB | 36.4 | | | | met |
| TIA bandwidth | 0.9 to 1.8 MHz | 1.304 | 1.084 | 1.086 | 1.611 | met |
| input-referred noise at 300 kHz (.noise estimate) | at most 4.0 nV/rtHz | 4.82 | | | | open |
| power | at most 18 mW | 16.57 | | | | met |
| function gain at 300 kHz offset | 12 to 16 dB | 14.47 | | | | met |
| function sideband ratio | at least 30 dB | 71.1 | 72.8 | 68.4 | 71.5 | met |
| TIA differential phase margin | at least 60 deg | 78.6 | 77.9 | 81.6 | 73.2 | met |
| TIA common-mode phase margin | at least 45 deg | 75.1 | 76.5 | 80.5 | 73.4 | met |
| bias start-up | at most 20 us | 6.47 | 9.29 | 7.40 | 5.35 | met |
| model gain agreement | at most 0.5 dB | | | | | not built |
| model IIP3 | at least -4 dBm | | | | | not built |

The stretch rows are not met: the noise stretch (3.0 nV/rtHz) reads 4.82, and the model IIP3 stretch (0 dBm) waits for the model. The noise figure is an estimate from .noise with the switches held in W0, because ngspice has no periodic noise analysis.

## Running it

You need `signoff`, the project's sign-off command, which is installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off. You also need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with pip.

Two commands cover a new machine. The first installs the Python packages and runs the whole mixer at the typical corner, printing its gain, sideband ratio and power. The second installs the same packages and runs the measurement tests.

```
make mixer
make test
```

`make bench BENCH=tia_loop CORNER=slow_cold` runs one bench at one corner, and `make signoff` runs every row at every corner it is judged at. `.ci/run` is what CI runs: it installs what it needs, runs `make test`, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Benches

| bench | what it measures | corners |
|---|---|---|
| gain | conversion gain at the LO frequency from settled I and Q levels, with the RF phase stepped by 180 degrees | all |
| blocker | change of that gain under a -12 dBm available blocker 5 MHz above the LO | slow_cold |
| function | gain and sideband ratio of I + jQ for a tone 300 kHz above the LO | all |
| iq_mismatch | image rejection from the mismatched LO path and TIA gains, 20 seeds | tt |
| tia_ac | TIA -3 dB bandwidth, driven through the core's baseband impedance | all |
| tia_loop | differential and common-mode loop phase margins | all |
| noise | input-referred noise at 300 kHz, an estimate from .noise with the switches held in W0 | tt |
| power | supply power with the LO running | tt |
| startup | bias and output settling after a supply ramp and after enable returns with the outputs held high | all |
| core_impedance | the core's baseband impedance with the LO running, which benches/parts/core_source.sp holds | by hand |

Every bench is a plain ngspice deck in benches/. The LO comes from 50 ohm sources (full-swing sines in the long decks, 60 ps trapezoids in `iq_mismatch`), RF from a 100 ohm differential source, and each output carries 2 pF. Decks that need more than ngspice's measures hand their records to the scripts in scripts/, which tests/ covers.

## Simulation time

The first long bench, `gain` at tt on the first cut with 24 um switches (`signoff sim`), ran 143,518 time points in 368 s, about 390 time points per second, with gear integration at reltol 1e-3 and other simulations sharing the machine. The full sign-off run that made the results above took 1195 s (20 minutes) of wall time on 8 cores, and `.ci/run` on a clean clone with an empty HOME took 1250 s, with the same figures. The longest single job is `blocker` at slow_cold, two 3 us runs.

## Documents

- doc/design_review.rst: the review of the plan, its findings and the runs that cover them.
- doc/porting.md: what changed from the 0.18 um, 1.8 V design and why.
- doc/failures.md: design failures met on the way, with their causes and fixes.
- signoff/pending: every row, cell and fault not met or not built yet, with its reason and best figure.
