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
     - ``blocker`` at slow_cold. The model's gm-only fit is not built yet and is listed in signoff/pending. Result: open. The gain fell by 1.42 dB at slow_cold in the full ``signoff run signoff/quadmix.toml`` on the schematic (13.71 dB to 12.29 dB), with 48 um switches. It is listed in signoff/pending as attempt 2 of 3.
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
     - ``noise`` at tt, which prints its RF and baseband parts apart (vn_rf_nv, vn_bb_nv). Result: open. 4.82 nV/rtHz at tt in the full ``signoff run signoff/quadmix.toml`` on the schematic, of which the RF side gives 4.22 and the baseband side 2.33. It is listed in signoff/pending as attempt 1 of 3.
   * - R7
     - A held noise deck refers its output through a gain that the held circuit does not have, and shows the TIA an open source at 300 kHz.
     - serious
     - The RF part comes from .noise at f_LO, the baseband part from .noise at 300 kHz with the TIA inputs seeing the core's baseband impedance, and the deck measures its own conversion gain in a transient with the LO running. The impedance (961 ohm differential, resistive, with 48 um switches) was measured by ``core_impedance`` at tt.
     - ``noise`` prints referral_gain_db, which must agree with ``gain`` within 0.5 dB. Result: referral gain of 14.47 dB against a ``gain`` of 14.67 dB at tt, 0.20 dB apart, in the full ``signoff run signoff/quadmix.toml`` on the schematic.
   * - R8
     - The model cannot learn the Gm's cubic term from in-band compression.
     - serious
     - The cubic term is to come from the gm block alone, and the clip from in-band compression.
     - Not built yet: the model and its bench are listed in signoff/pending.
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
     - ``iq_mismatch`` over 20 seeds at tt, and tests/test_image_rejection.py, which reproduces 28.8 dB for 2.5 degrees of skew and 0.25 dB of TIA error of one sign. Result: the worst of 20 seeds read 36.4 dB in the full ``signoff run signoff/quadmix.toml`` on the schematic.
   * - S3
     - Nothing makes the gain and blocker rows run on the extracted core and LO buffers.
     - serious
     - Once switch_core and lo_buffer are drawn, each gets its layout key in signoff/quadmix.toml and a configuration of kind analog, and the gain, blocker and model decks must fail when a schematic version of either is loaded.
     - Not built yet: listed in signoff/pending.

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
     - about 12 uA. The constant-gm bias is PTAT, so the op-amps run on less current when cold. Bandwidth and both margins still hold there.
   * - Op-amp input-referred noise
     - 1.5 nV/rtHz
     - 3.0 nV/rtHz at tt with 0.55 mA per input device. Even with no flicker noise the pair gives about 1.7 nV/rtHz at that current, which is one reason the noise row is open.
   * - Op-amp output clamps
     - none
     - An NMOS from each output to vss, gated by the opposite input, for S1.
   * - Bias bleeder
     - none
     - none. A bleeder tried in the first cut made a half-started state stable at slow_cold (doc/failures.md).
