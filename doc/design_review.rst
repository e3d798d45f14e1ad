Design review
=============

The plan of mbaza-quadmix was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan. They worked concrete cases by hand and reported faults they could show. A second review of the plan added three cases (S1 to S3). The table keeps each finding, how severe it is, its fix, and the run or test that covers it. Results name the run that produced them; "schematic" means the transistor netlist with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Q outputs wired with the sideband reversed: RF at f_LO + 300 kHz landed at -300 kHz in I + jQ.
     - serious
     - RF+ reaches bb_qn in W1 and bb_qp in W3, RF- the reverse (cells/switch_core.spice).
     - ``function`` at every corner, and tests/test_sideband.py, whose tone below the LO must read negative. Result: the sideband ratio read 71.1, 72.8, 68.4 and 71.5 dB at tt, slow_cold, slow_hot and fast_cold in the full ``signoff run signoff/quadmix.toml`` on the schematic, and the test's tone below the LO reads below -60 dB.
   * - R2
     - A tailed Gm did not fit at slow_cold: its gate needed about 1.2 V.
     - serious
     - No tail, one degeneration half from each source to vss, gates from a constant-gm replica.
     - ``gain`` at slow_cold and slow_hot, which prints the pair's VDS (gm_vds_p_v, gm_vds_n_v). Result: gain of 13.71 dB at slow_cold and 13.85 dB at slow_hot, with the pair's VDS at 0.572 V and 0.489 V, in the full ``signoff run signoff/quadmix.toml`` on the schematic.
   * - R3
     - A +1 dBm Gm alone costs 0.92 dB under the -12 dBm blocker.
     - serious
     - Gm IIP3 of at least +3.5 dBm at slow_cold, leaving 0.5 dB to the Gm.
     - ``blocker`` at slow_cold, and the gm-only fit of the ``model`` bench. Result: the gm block alone into 50 ohm per side reads a two-tone IIP3 of 4.91 dBm at slow_cold (7.13 to 7.25 dBm at the other corners) in the clean-clone ``.ci/run`` of commit be86216, above the +3.5 dBm asked. The blocker row is open. The gain fell by 1.42 dB at slow_cold in the full ``signoff run signoff/quadmix.toml`` on the schematic (13.71 dB to 12.29 dB), with 48 um switches. In the clean-clone ``.ci/run`` of commit 3115ea8, on the extracted core and buffers and with settled levels, it read -1.44 dB (13.70 dB to 12.26 dB). It stayed in signoff/pending after its third recorded attempt (C1), and was met once the op-amps sensed their common mode at one node (D1).
   * - R4
     - A class-A TIA output clips under the blocker and leaves about 40 degrees of margin.
     - serious
     - Class-AB second stage, left-half-plane zero, CIN of 8 pF, gm2 near 8 mS or more.
     - ``blocker`` at slow_cold and ``tia_loop`` at every corner. Result: differential margin of 73.2 to 81.6 degrees over the four corners in the full ``signoff run signoff/quadmix.toml`` on the schematic. The blocker row is open (R3).
   * - R5
     - The CMFB error amplifier had no input range at a 0.35 V output level.
     - serious
     - Each output is sensed through an rppd divider toward the supply into an NMOS error pair, with the reference through an identical divider.
     - ``tia_loop`` (cm_pm_deg) at every corner, and out_cm_v printed by ``tia_ac``, ``tia_loop`` and ``gain``. Result: common-mode margin of 73.4 to 80.5 degrees over the four corners, and TIA output levels of 0.344, 0.305, 0.270 and 0.401 V at tt, slow_cold, slow_hot and fast_cold (``tia_ac``) in the full ``signoff run signoff/quadmix.toml`` on the schematic.
   * - R6
     - The noise budget left out the Gm's current feed and mixed conventions.
     - serious
     - The feed is counted at its 4kT·I/V floor, and one convention holds: the I output's noise over its own conversion gain, with RF-side sources translated by pi/2 in voltage.
     - ``noise`` at tt, which prints its RF and baseband parts apart (vn_rf_nv, vn_bb_nv). Result: 4.82 nV/rtHz at tt in the full ``signoff run signoff/quadmix.toml`` of the first cut, when the RF part counted the switches' noise voltage in full. With the RF part referred by current (C2), 3.91 nV/rtHz in the clean-clone ``.ci/run`` of commit 3115ea8, of which the RF side gives 3.07 and the baseband side 2.43. Met, with 2.1% to spare.
   * - R7
     - A held noise deck refers its output through a gain that the held circuit does not have, and shows the TIA an open source at 300 kHz.
     - serious
     - The RF part comes from .noise at f_LO, the baseband part from .noise at 300 kHz with the TIA inputs seeing the core's baseband impedance, and the deck measures its own conversion gain in a transient with the LO running. The impedance (961 ohm differential, resistive, with 48 um switches) was measured by ``core_impedance`` at tt.
     - ``noise`` prints referral_gain_db, which must agree with ``gain`` within 0.5 dB. Result: referral gain of 14.47 dB against a ``gain`` of 14.67 dB at tt, 0.20 dB apart, in the full ``signoff run signoff/quadmix.toml`` on the schematic.
   * - R8
     - The model cannot learn the Gm's cubic term from in-band compression.
     - serious
     - The cubic term comes from two-tone runs of the gm block alone at RF, and the TIA's output limit from in-band compression of the whole mixer.
     - ``model`` at every corner, its own row gm_fit_agreement, and tests/test_model_fit.py, which recovers a known polynomial from synthetic two-tone records. Result: the fitted cubic's IIP3 lies within 0.13 to 0.19 dB of the gm block's own at -25 dBm per tone, and the model reads an IIP3 of 4.83 to 7.09 dBm and agrees with the transistor gain within 0.05 to 0.09 dB, in the clean-clone ``.ci/run`` of commit be86216. The TIA's output limit came out at 0.34 to 0.50 V. In development runs of the ``model`` bench at tt the transistors held their gain within 0.06 dB at -22 dBm and lost 0.52 dB at -20 dBm, so the clip begins near -21 dBm, close to R8's estimate of -24 to -22 dBm.
   * - R9
     - The CPU budget was about 2.8 times low.
     - minor
     - Sine LO sources in long decks, gear integration at reltol 1e-3, and the time points per second recorded.
     - ``gain`` at tt ran at 390 time points per second. The CI wall time is in the README. The full sign-off run took 1195 s on 8 cores, and ``.ci/run`` on a clean clone 1250 s.
   * - R10
     - A start-up bench could time the supply ramp of a dead bias, and an aborted run could keep old measures.
     - minor
     - Each start-up event is measured in its own window, every run checks its stop time and names its own measures, and every .ac, .noise and transient deck checks its supply current.
     - ``startup`` at every corner. The planted start-up fault that must fail ``bias_startup`` is not built yet and is listed in signoff/pending. Result: start-up took 6.47, 9.29, 7.40 and 5.35 us at tt, slow_cold, slow_hot and fast_cold in the full ``signoff run signoff/quadmix.toml`` of the first cut, on the schematic.
   * - R11
     - The LO buffer power was counted from the switch gates alone.
     - minor
     - The count redone. The switches were later widened from 24 um to 48 um to carry the blocker current (doc/failures.md), and the buffers were scaled with them.
     - ``power`` at tt. Result: 16.57 mW at tt in the full ``signoff run signoff/quadmix.toml`` of the first cut, on the schematic.
   * - S1
     - At 1.08 V a TIA left with both outputs near the supply puts its inputs at 0.65 V, which turns the PMOS pair off, so the channel could latch.
     - serious
     - An NMOS clamp from each op-amp output to vss, gated by the opposite input, pulls the outputs down whenever the inputs rise. ``startup`` holds all four outputs at the supply while enable is low and requires every output to settle after enable returns. A scratch transient of the TIA without the clamps, started with its outputs at the supply and its inputs at 0.65 V, also recovered at slow_cold and fast_cold, because the class-AB PMOS cannot hold the outputs high against RF and RCM. The clamps make the pull-down independent of that.
     - ``startup`` at every corner. Result: after enable returned with the outputs held at the supply, all four outputs settled within 10 mV in 4.03, 5.34, 5.60 and 3.01 us at tt, slow_cold, slow_hot and fast_cold in the full ``signoff run signoff/quadmix.toml`` on the schematic.
   * - S2
     - Skew of both Q clocks widens W0 and W2 and narrows W1 and W3, which is a gain error of tan(45 + d/2), not a phase error, and adds to the TIA gain error.
     - serious
     - ``iq_mismatch`` drives a DC current through the mismatched core and LO buffers, takes the complex fundamentals of W0 - W2 and W3 - W1 from the switch currents, multiplies each by its TIA's complex gain at 300 kHz, and takes the image rejection from their ratio. The budget is redone below.
     - ``iq_mismatch`` over 20 seeds at tt, and tests/test_image_rejection.py, which reproduces 28.8 dB for 2.5 degrees of skew and 0.25 dB of TIA error of one sign. Result: the worst of 20 seeds read 36.4 dB with 60 ps trapezoid LO edges in the full ``signoff run signoff/quadmix.toml`` of the first cut, and 39.3 dB with the sine LO, the larger first buffer stage and the drawn core and buffers in the clean-clone ``.ci/run`` of commit 43a6506 (see C7). The clean-clone ``.ci/run`` of commit 3115ea8, with the op-amp reference of C4, read 39.5 dB.
   * - S3
     - Nothing makes the gain and blocker rows run on the extracted core and LO buffers.
     - serious
     - Each drawn block has its layout key and merged extraction in signoff/quadmix.toml and a configuration of kind analog (signoff/switch_core.toml, signoff/lo_buffer.toml). ``gain``, ``blocker`` and the whole-mixer runs of ``model`` read a wiring capacitor that only the extracted core holds, so a run on the schematic core stops with an error.
     - ``signoff run`` on signoff/switch_core.toml and signoff/lo_buffer.toml: DRC clean and LVS matched, and the planted swap of two LO gates fails LVS. ``gain`` and ``blocker`` in the clean-clone ``.ci/run`` of commit 3115ea8 ran on the extracted core and buffers.

Review of the first cut
-----------------------

The cells and benches of the first landed circuit were reviewed in the same way, with a clean-clone CI run and runs of the review's own. The findings C1 to C12 and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - C1
     - The blocker loss (1.42 dB at slow_cold) is mostly not the Gm's: the core's RF nodes swing from about 0 to 0.33 V under the blocker, and the loss depends on the blocker's side.
     - serious
     - ``blocker`` now prints where the gain goes: the Gm's current into the core at the LO frequency, the core's conversion, the TIA's share, and the peak swings at the RF nodes, the TIA inputs and the outputs. Its levels are now extrapolated to their settled values, because the quiet and blocked runs settle at different rates (doc/failures.md). The circuit fix came with D1: the op-amps sense their output common mode at one node.
     - ``blocker`` at slow_cold. In the clean-clone ``.ci/run`` of commit 3115ea8, on the extracted core and buffers, it read -1.44 dB, split into -1.07 dB in the Gm's current into the core, -0.38 dB in the core's conversion and 0.00 dB in the TIA. Earlier figures (-1.33 dB in the clean-clone run of commit 43a6506) came from levels read before the TIA had settled, which made the loss look smaller. Earlier runs with 3 us records on the schematic core read -1.03 dB in the Gm's current into the core (-0.40 dB of the Gm's own compression, measured on the gm block alone into 60 ohm per side, and -0.45 dB of current division, because the core's input impedance for the wanted rose from 85.7-14.1j to 108.7-42.5j ohm under the blocker against a Gm output impedance of 355-505j ohm), -0.45 dB in the core's conversion and 0.00 dB in the TIA. With the blocker 5 MHz below the LO the loss was -0.21 dB. Lowering the TIA input level to 0.4 of the output level (RCM of about 610 ohm) read -1.06 dB with the old measurement but raises the noise estimate to about 4.0 nV/rtHz, so it was not taken. The row stays open in signoff/pending after three recorded attempts.
   * - C2
     - The noise deck counted the closed switches' noise voltage at the RF node in full (47% of the RF part's power).
     - serious
     - The RF part of ``noise`` takes noise and signal across the I TIA inputs with the switches held in W0, so the ratio is one of currents, and prints the five largest RF contributors. ``benches/noise_injection.sp`` (``make noise_injection``) checks the referral with tones injected in the LO-running transient.
     - ``noise`` at tt read 3.91 nV/rtHz in the clean-clone ``.ci/run`` of commit 3115ea8, on the extracted core and buffers (RF part 3.07, baseband part 2.43, referral gain 14.35 dB). The largest RF contributors are the degeneration halves (1.29 each), the feed resistors (0.98 each) and the pair (0.97). ``noise_injection`` at tt: a tone in series with one closed-path switch came out 0.36 dB below the held-phase prediction, and a tone across one degeneration half 0.58 dB below, both within 1 dB.
   * - C3
     - At 300 kHz the op-amp pair's flicker noise matches its thermal noise, and RF and RCM add 1.3 nV/rtHz.
     - minor
     - Reported, no change. The stretch row (3.0 nV/rtHz) needs about 40% less noise power on both sides, because the RF part alone reads 3.07. A 4000 um input pair lowered the TIA's own output noise by 12% but cut the differential margin to 63.2 degrees.
     - ``noise`` at tt, baseband contributors referred to the input in the clean-clone ``.ci/run`` of commit 4910540: pair thermal 1.07, pair flicker 1.40, RF 1.03, RCM 0.83, first-stage loads 0.53, the rest 0.86 nV/rtHz.
   * - C4
     - The op-amp bias is PTAT (13.5 uA at slow_cold against 22.3 uA at tt), and the TIA benches' bias floor was lowered to fit it.
     - minor
     - The bias block has a second reference for the op-amps, a loop that holds one NMOS at a copy of the beta multiplier's current and puts its gate-source voltage plus that current's drop on a source resistor across a second resistor. The two terms move in opposite directions with temperature. With the op-amps now properly biased at slow_cold, the force-and-release event of ``startup`` latched and ``inband_level`` read 34 mV, because the start-up steering devices were too small to carry the tail current. They are now 320 um (doc/failures.md). The TIA benches' bias floor is 2.0 mA.
     - Op-amp bias 21.9, 19.9, 20.3 and 23.6 uA at tt, slow_cold, slow_hot and fast_cold, and 18.7 to 25.1 uA at the crossed corners (scratch runs). In the clean-clone ``.ci/run`` of commits 3115ea8 and 4910540 the TIA drew 2.83, 2.44, 2.52 and 3.20 mA, ``inband_level`` read 0 mV at slow_cold, and ``startup`` settled in 1.31, 1.58, 1.71 and 1.17 us with no fault at any event. The crossed corners are in doc/corners.md.
   * - C5
     - The TIA benches held the core's baseband impedance at its tt value at every corner.
     - minor
     - ``core_impedance`` was run at every corner. ``tia_ac`` and ``tia_loop`` run twice, at the lowest and the highest of those values, and print the same figures both times, so both are judged.
     - ``core_impedance`` (``make study``) read 983, 1210, 1134 and 888 ohm at tt, slow_cold, slow_hot and fast_cold. The TIA benches use 888 and 1210 ohm.
   * - C6
     - The LO windows were measured on 24 um switches only.
     - serious
     - ``lo_windows`` prints each gate clock's duty, rise and fall times, and the gap or overlap between adjacent windows at a 0.5 V gate level, below every corner's switch turn-on (0.51 to 0.69 V at 1% of full current). It is the row of the buffer's own configuration and a row of signoff/quadmix.toml on the drawn buffers and core.
     - See the sign-off results in the README. Before the buffer was drawn, the schematic read gaps of 11.9, 25.8, 24.3 and 4.9 ps at tt, slow_cold, slow_hot and fast_cold, and 4.5 to 26.4 ps at the crossed corners (doc/corners.md).
   * - C7
     - The image-rejection bench used 60 ps trapezoids while the long benches use sines; with sines the worst of 20 seeds read 31.8 dB.
     - serious
     - Every bench takes the same full-swing sine LO from 50 ohm (3.42 V/ns at mid-supply at 1.2 V). The first buffer stage has eight times its former area.
     - ``iq_mismatch`` over 20 seeds at tt on the schematic: worst 37.07 dB, window gain error sigma 0.091 dB, phase 0.132 degrees.
   * - C8
     - CI stayed green while the noise deck timed out; the function decks took about 24 minutes each.
     - serious
     - Each level of ``gain`` and ``blocker`` is extrapolated to its settled value from three window means, so ``gain`` runs 1.0 us. ``function`` fits the TIA's settling tail with the tone and runs 1.3 us. ``gain``, ``noise`` and ``power`` integrate with trapezoids at trtol=20 and ``function`` with trapezoids of at most 25 ps, each checked against Gear (doc/failures.md). ``blocker`` keeps Gear for its two 1.0 us runs, because trapezoids, at 50 ps and at 25 ps steps, made its settled level wander from one window to the next.
     - Partly closed. In the clean-clone ``.ci/run`` of commit 4910540 the runs took 121 to 152 s for ``gain``, 269 to 368 s for ``function``, 299 s for ``noise``, 62 s for ``power`` and 708 s for ``blocker`` (853 s in that of commit 3115ea8), and the whole run took 13 minutes 40 s of wall time (68 CPU-minutes). With the ``model`` bench and its planted fault added, the clean-clone ``.ci/run`` of commit be86216 took 21 minutes 46 s (140 CPU-minutes), within the 25 minutes of the plan, and every run was slower under the heavier load (``blocker`` 929 s, ``function`` up to 507 s, the ``model`` bench's longest run 331 s). ``blocker`` alone stays above ten minutes and keeps ``minutes = 60``. It is listed in signoff/pending as deck_time.
   * - C9
     - R10 and R11 carried R1's result text, and doc/porting.md gave 24 um switches and a 7 mS Gm.
     - minor
     - Both corrected.
     - This document and doc/porting.md.
   * - C10
     - The TIA output folded back under a strong in-band signal below about 157 kHz.
     - serious
     - Each output PMOS gate sits on a diode fed by a fixed sink less a mirrored copy of its own side's NMOS current, which holds at DC. Steering devices keep the operating point from latching with the inputs high. ``inband_level`` sweeps the core current from the equivalent of -40 to -10 dBm and fails on any fall of the output (row ``tia_inband_level``, at slow_cold).
     - ``inband_level`` read a fall of 467.5 mV with the old stage at slow_cold and 0 mV with the new one at every corner, on the schematic.
   * - C11
     - en did not stop the LO buffers: 2.32 mA disabled with the LO running, 0.41 mA with the LO parked at mid-supply.
     - moderate
     - The first buffer stage is a NOR of the LO and the inverted enable, so a disabled buffer holds its switch gates low. ``disabled`` prints the supply current with en low and the LO running (row ``disabled_supply``, at most 10 uA at every corner) and with the LO parked.
     - ``disabled`` read 1.34, 0.11, 1.94 and 1.31 uA at tt, slow_cold, slow_hot and fast_cold on the schematic, with every gate below 0.02 mV.
   * - C12
     - The start-up bench passed a TIA that never starts, and released the forced outputs with the bias off.
     - moderate
     - scripts/settle.py checks the settled output band, the input-to-output ratio and the current of the bias, the Gm and each op-amp, and ``startup`` adds a force-and-release with the bias running. A wrong settled state counts as never settling.
     - ``startup`` settled in 1.14, 1.34, 1.44 and 1.07 us at tt, slow_cold, slow_hot and fast_cold on the schematic. The planted start-up fault (start-up device's drain left open) is a [[fault]] of signoff/quadmix.toml; the bias never starts at slow_cold, while at the other corners it starts without the start-up device, so the fault is caught at slow_cold.

Review of the finished specification
------------------------------------

Once every row was built, the design was reviewed again: a clean-clone CI run, one fresh reviewer who ran benches of its own, and a study of the blocker row on scratch copies. The findings D1 to D6 and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - D1
     - The blocker loss depends on its side: at slow_cold -1.44 dB with the blocker 5 MHz above the LO and -0.36 dB below it, with the same pair current swing and RF-node peak in both.
     - serious
     - ``make blocker_study`` replaces the Gm, the op-amps or the TIAs' output common mode by stand-ins and reverses the windows (doc/blocker_study.csv, doc/failures.md). It showed that the side dependence lives in the op-amps and in their output common mode, which moved by 11 mV at twice the blocker offset. Three attempts on the class-AB stage and the common-mode loop's strength missed. A probe of the op-amp's main nodes under the blocker then showed the common-mode loop carrying the ripple: each output had its own sense divider and sense device, and the sense pair's exponential law turned the outputs' differential swing into a false common mode. The two sense dividers now meet at one node read by one sense device, so the loop sees only the outputs' mean (commit 44bd8b7). ``blocker`` runs its quiet run and both sides at once, prints the blocker levels into the core and at the TIA inputs, and is judged below the LO as well (row ``blocker_desense_below``).
     - ``make blocker_study`` at commit 09245a3 (doc/blocker_study.csv), before the fix, gain change above and below the LO: transistors -1.38 and -0.31 dB, linear Gm -1.19 and +0.07 dB, linear op-amps with the real TIA's input impedance -0.85 and -0.68 dB, both linear -0.42 and -0.43 dB, windows reversed -1.61 and -0.40 dB, TIA output common mode held -0.96 and -0.73 dB. On both sides 1.16 mA of blocker current entered the core and 10.6 mV reached the TIA inputs. ``tia_common_mode`` at slow_cold read a ripple of 11.1 mV before the fix and 0.62 mV after it. ``blocker`` in ``signoff run signoff/quadmix.toml --only spec`` at commit 44bd8b7 and in the clean-clone ``.ci/run`` of commit c623772: -0.53 dB above the LO and -0.64 dB below it, both met.
   * - D2
     - The model shows a quarter of the transistors' blocker loss, because the gm block is fitted into a fixed 50 ohm load and the core's loss is a constant.
     - serious
     - The gm block is fitted into a resistor and a series capacitor per side that stand for the core's input impedance, read from the whole mixer's -30 dBm run at the same corner. For its blocker row, which sets model_blocker, the bench fits two core terms, one even and one odd in the blocker's side, to whole-mixer Gear runs at -15 dBm on each side, and compares the model with its own runs at -12 dBm (row ``model_blocker_agreement``, at most 0.3 dB at slow_cold). ``make two_tone`` compares the transistors' IIP3 with the model's at tt and slow_cold, and ``make plot_blocker`` draws transistor points at four levels beside the model's curve.
     - ``model_blocker_agreement`` read 0.08 dB in the clean-clone ``.ci/run`` of commit c5b6099, and 0.06 dB after the common-mode fix (``signoff run signoff/quadmix.toml --only spec`` at commit 44bd8b7, the ``model`` run of ``make plot_blocker`` at commit 4e5ed8d and the clean-clone ``.ci/run`` of commit c623772). The two-tone records of commit 44bd8b7 (doc/two_tone.csv) read 7.98 dBm on the transistors against 6.88 dBm on the model at tt, 1.10 dB apart, and 3.34 dBm against 4.11 dBm at slow_cold with the core's blocker terms, 0.77 dB apart (4.81 dBm without them, which the model_iip3 row judges). Before the fix they read 6.24 against 6.90 dBm at tt and 3.43 against -3.17 dBm at slow_cold. ``make plot_blocker`` (runs of commit 4e5ed8d, curves redrawn at 7dac2e3) reads -0.08, -0.25, -0.56 and -1.30 dB on the transistors at -18, -15, -12 and -9 dBm, against -0.13, -0.26, -0.50 and -1.03 dB on the model. The model's intercept at tt stays in signoff/pending.
   * - D3
     - The I and Q windows overlap under mismatch at fast_cold (-1.64 ps at one of 20 seeds), partly because gate_in and gate_qp carried 80 fF of wiring against 62 to 64 fF for the other two lines.
     - serious
     - Every LO line of the drawn core runs between grounded shield lines 0.8 um away, with the line order reversed in the lower channel, so all four carry 64.1 to 64.4 fF. The buffer's first-stage NMOS went from 8.0 to 8.8 um to move the duty away from overlap. The row ``lo_window_gap_mismatch`` judges 20 seeds at fast_cold on the drawn buffers and core.
     - In the clean-clone ``.ci/run`` of commit c5b6099 ``lo_window_gap_mismatch`` read a worst seed of 5.40 ps (seed 13, mean 9.12 ps, sigma 1.88 ps) at fast_cold, and ``lo_window_gap`` 18.94, 34.61, 33.71 and 11.35 ps at tt, slow_cold, slow_hot and fast_cold. DRC and LVS of the core passed in signoff/switch_core.toml, and the wiring loads come from its extraction at commit 16fcce7. The clean-clone ``.ci/run`` of commit c623772 read the same figures.
   * - D4
     - CI took 33 minutes 44 s, with ``blocker`` at 1421 s.
     - moderate
     - ``blocker`` is a command bench (scripts/blocker_bench.py) that runs its quiet and blocked runs side by side, both with Gear, so the bench takes as long as one run. Trapezoids in the quiet run would have read 0.08 dB more quiet gain at slow_cold. The ``model`` bench makes its five blocker runs only for its blocker row, so the planted degeneration fault, which reruns the model bench at every corner, does not repeat them. The README records the per-run times.
     - Not met. The clean-clone ``.ci/run`` of commit c5b6099 took 44 minutes 52 s, and that of commit c623772 46 minutes 36 s, of which 686 s were the planted faults. The blocker bench's Gear runs took 1050 to 1102 s, and ``function``, ``noise`` and the model's tone runs up to 792 s, with every core busy (README, Simulation time). The rows' runs add up to about 20,000 s, half of it in the ``model`` bench, so 30 minutes needs about 40% less simulation. A wider charge tolerance shortened every Gear run but moved the blocker figure by up to 0.17 dB and was not kept. It stays in signoff/pending as deck_time. Once the Gm, op-amps, feedback networks and bias were drawn, every whole-mixer run became about 20 to 60% slower under load, and the clean-clone ``.ci/run`` of commit 76271da took 58 minutes 43 s (2717 s for the rows, 727 s for the faults), although the model bench's tone run was shortened to 1.05 us, its blocker-row run left that tone run out, and that row was moved first among the design's own. Integration settings tried on the tone and blocker runs (trapezoids at trtol 20, steps of 50 ps, a 0.8 us blocker deck, Gear order and Newton limits) either moved a figure by 0.04 to 0.09 dB or saved nothing (README, Simulation time).
   * - D5
     - At slow_cold both operating points of ``disabled`` fell back to a transient one.
     - minor
     - A 1 Tohm shunt at every node lets gmin stepping reach a true operating point. The deck checks that the LO-running current agrees between the two halves of its window and that a 5 ns transient from the parked point ends on the same current, each within 5% and 0.1 uA.
     - ``disabled`` at slow_cold and fast_cold reached its operating point by gmin stepping, and read 0.12 and 1.35 uA with the LO running and 0.029 and 1.25 uA parked, with drifts of 0.048 and 0.057 uA in the running window and under 0.001 uA parked (scratch run of commit 9a88f05). In the clean-clone ``.ci/run`` of commits c5b6099 and c623772 it read 1.39, 0.12, 1.90 and 1.35 uA at the four corners with both checks passed.
   * - D6
     - The noise deck's bias check added the whole mixer and the lone TIA, so a dead lone TIA would pass.
     - minor
     - The lone TIA and its bias run from a supply of their own, and the deck requires at least 2 mA from it with the output level between 0.2 and 0.5 V, as the TIA benches do.
     - ``noise`` at tt read 2.83 mA for the lone TIA at an output level of 0.340 V (scratch run of commit 9a88f05). The clean-clone ``.ci/run`` of commit c5b6099 read 3.92 nV/rtHz with the check passed, and that of commit c623772 3.91 nV/rtHz with the lone TIA at 2.83 mA and 0.340 V.

Image-rejection budget
----------------------

A skew of d degrees on both Q clocks gives a gain ratio of sin((90 + d)/2) / sin((90 - d)/2) between I and Q, about 1 + d·pi/180, with no phase error. It adds directly to the TIA gain error of the same sign. To hold 30 dB in the worst of 20 seeds, the sum of the window ratio and the TIA gain error must stay within 0.55 dB, so each is given 0.25 dB at the worst seed: 1.7 degrees (5 ps) of common Q skew and 0.25 dB of TIA gain error. Phase errors from skew between the two I or the two Q clocks add in quadrature with these.

Departures from the plan
------------------------

The architecture is the plan's. These sizes and levels differ from it, and later reviews should start from them.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Item
     - Plan
     - Built, and why
   * - Switch width
     - about 24 um
     - 48 um. A 24 um path saturates near 1.2 mA at slow_cold, below the blocker's 1.5 mA peak. The LO buffers were scaled with the switches, and power stays at 16.6 mW at tt.
   * - Gm gate and source levels
     - 0.95 to 1.0 V and about 0.17 V
     - 0.64 to 0.66 V and 0.06 to 0.10 V. The sg13_lv threshold at the pair's size is near 0.4 V at tt, well below the plan's figures, so the replica sets a lower gate.
   * - Share of Gm current reaching the core (k)
     - about 0.95
     - about 0.8, measured on the gm block into 100 ohm loads. The pair's and the feed's output conductance and the level resistors load the drain. The degeneration (29 ohm per half) was set so that the delivered Gm is near 6 mS at tt.
   * - TIA bias current at slow_cold
     - 20 uA
     - 19.9 uA, from a reference of its own in the bias block (C4). The op-amps first took the constant-gm bias, a PTAT current of about 13 uA at slow_cold.
   * - Op-amp input-referred noise
     - 1.5 nV/rtHz
     - 3.0 nV/rtHz at tt with 0.55 mA per input device. Even with no flicker noise the pair gives about 1.7 nV/rtHz at that current, which is one reason the noise stretch row is not met.
   * - Op-amp output clamps
     - none
     - An NMOS from each output to vss, gated by the opposite input, for S1.
   * - Op-amp output stage
     - class AB through a coupling capacitor
     - Each output PMOS gate sits on a diode fed by a fixed sink less a mirrored copy of its own side's NMOS current, so the class-AB action holds at DC (C10). Two steering devices keep the operating point from latching with the inputs high.
   * - LO buffer
     - three tapered inverters
     - The first stage is a NOR with the inverted enable (C11), sized for matching under the sine LO (C7), with a PMOS weak enough to put the duty near 48% (C6). An enable inverter is added.
   * - LO source in the benches
     - sines in long decks, 60 ps trapezoids in short ones
     - Full-swing sines from 50 ohm in every bench (C7).
   * - Bias bleeder
     - none
     - none. A bleeder tried in the first cut made a half-started state stable at slow_cold (doc/failures.md).
