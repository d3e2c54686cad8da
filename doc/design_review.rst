Design review
=============

The plan was reviewed before any circuit work by reading the specification and the plan alone, with worked cases at the worst corners and the budgets computed again. Each fault that could be shown with a failing case is listed below with its fix and the run that covers it. A second reading of the plan added two more cases (rows 9 and 10). The current memory changed the detector's architecture, so the changed design was read again by one reviewer who had only the specification and the design, and who hunted failing cases at the worst corner. Its two faults are rows 12 and 13, and rows 11 and 14 are faults of the same change found by the whole-loop and sign runs. Row 15 was found by the detector's noise estimate, made for the datasheet. Row 16 is finding 11 of the review of the plan's second stage. The noise work changed the detector's bias and squarer and its power-down, so the changed design was read once more by one reviewer who had only the specification and the design and who hunted failing cases at the worst corner. Its faults are rows 17 to 22, and row 23 was found by the sign-off run of that design. Figures are from the schematic at tt unless the row says otherwise, and each names the command that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The search kept a bit while Q ≥ I, so it truncated. At ff, -40 C and 433 MHz the balance falls near codes 3 to 5, where one step is about 0.5 dB, and image rejection dropped to 27.8 dB.
     - Blocks image_rejection_433 at ff
     - A half-LSB leg in each bank rounds the search. Its sense was then reversed (row 9).
     - loop_433_ref and loop_868_ref print the loop's final code beside the best code of an AC sweep of all 64 codes of a second core at the same corner, in the final state. ``make loop-codes`` runs both at tt, ss and ff on the extracted core (note "Final code against the best code by AC"): every final code is the best code by AC, 10, 14 and 6 at 433 MHz with 36.9, 38.4 and 35.8 dB, and 32, 41 and 24 at 868 MHz with 46.3, 50.4 and 43.5 dB. At the three crossings loop_433_ref ends on the best code as well (note "Crossings of the ranges"). The logic bench with an ideal detector is tests/test_sequencer.py (row 9), and the logic bench around the model ends within one step of the model's best code at 0.40 to 1.00 GHz and three corners (note "Sequencer around the model"). ``make model-band`` sweeps the model from 0.40 to 1.00 GHz at RC 0.73, 0.82, 1, 1.21 and 1.36 of tt with its own search: codes 2 to 56, every case at least 33.4 dB after trim and at most 0.233 dB of mismatch (note "The model across the band").
   * - 2
     - The OTA offset reached the comparator. A small OTA has σ ≈ 3 mV, while the 0.2 dB signal at ss, 125 C is about 2σ.
     - Blocks detector_sign
     - The comparator compares the integrator output with its own sample taken just after reset opens, so the offset and reset injection cancel.
     - The detector bench prints residual_mv, the integrator output less its sample at the strobe with equal inputs, and margin_mv. In the sign-off run of ``.ci/run`` on a clean clone, over 30 seeds each, the residual spans -1.4 to +2.3 mV at ss, -40 C and -0.5 to +2.6 mV at ss, 125 C, against least margins of 6.8 and 7.8 mV, and every decision is right. The first detector missed the sign row at ss, 125 C, and the current memory and the fixes of rows 11 to 14 closed it (notes "Current memory in the squarer" and "Sign test at ss, 125 C").
   * - 3
     - Slot edges without a twin. With RST in the S1 state, one tail handover and one mux swap always counted as Q power, 4 to 20 fC against 19 fC of signal.
     - Costs margin, biases the trim
     - RST holds the CMP state (sel 1, pair B), and the dump sits at the pair's source voltage.
     - With no LO at the inputs the residual at CMP was -0.07 mV in the first detector (scratch run of the detector bench at tt), so the pair handovers, mux swaps, Cf reversals and switch edges are twinned. The edge of the idle pair's floating source was not (row 12). With the memory and the fixes the equal-input residual at tt is +0.2 mV against 0.2 dB differences of about 21 mV (``signoff sim signoff/mullion_iq.toml detector --corner tt --samples 0``), well inside ¼ Δq.
   * - 4
     - The idle pair fed the other channel in phase through Cgd, so the loop settled 0.07 to 0.3 dB off. An in-phase sign bench can't see it.
     - Costs margin
     - The mux gives each pair I, Q or park, and the idle pair's gates sit at vbmux.
     - ``make threshold`` (benches/detector_threshold.sp at tt, ideal bias): with the current memory the decision flips at -0.0115 dB with Q leading and at -0.0159 dB with qp and qn swapped, 0.0044 dB apart against 0.04 dB (the first detector gave 0.0225 and 0.0253 dB). It reads the integrator difference and leaves out the comparator, whose offset is common to both runs. Not run at other corners.
   * - 5
     - The Q bank, written as one conductance range across q_p/q_n, gives each side R/2. The amplitudes then balance at ωRC = √2 with 109.5° between I and Q.
     - Blocks phase_error_1g and image rejection
     - Each Q leg is two I-leg resistors with the switch between them. Each Q leg now holds two copies of the I switch in series (note "Q-bank switches").
     - ``make core-ac`` (benches/core_ac.sp at tt): over all 64 codes |Q| = |I| within 0.66 % of G/(2πC), with G taken with the switch Ron, and the phase there lies between 89.60 and 90.33°. The plan's single half-width Q switch missed this check (3.7 %, 0.98°).
   * - 6
     - No room in the trim range for switch Ron at 1 GHz. At ss, 1.62 V, 125 C the balance lay past code 63, and core_1g would quietly pick 63.
     - Costs margin at the band edge
     - G spans 0.73 to 4.8 mS with the half leg on (G0 lowered, note "Base conductance of the banks"), and Ron is at most 5 % of its leg at tt.
     - core_1g prints balance_code. On the schematic core it is 53.45 at ss, 1.62 V, 125 C and 1.0 GHz, and at the crossings of ``make crossings`` it lies between 26.6 and 50.8 at 1.0 GHz and between 3.3 and 13.3 at 0.40 GHz (note "Crossings of the ranges"). ``signoff sim signoff/mullion_iq.toml core_ac --corner ff --at temp=-40`` (res and cap low) puts 0.40 GHz near code 2.9. Every figure lies inside 1 to 62.
   * - 7
     - Phase error at hot, low supply. The bootstrapped switch's Ron grows 1.6 to 1.8 times at 125 C and 1.62 V, and the total phase reaches 2.1 to 2.2° at 1 GHz.
     - Blocks phase_error_1g at the crossing
     - vcm is 0.20 V and the switch term is budgeted at 125 C and 1.62 V. An always-on switch in series with each Q capacitor is the first remedy if extraction leaves less margin.
     - On the extracted core, loaded by the mixer gates and the detector after done, core_1g gives 0.20° at tt, 0.12° at ff and 0.74° and 1.44° at ss, 1.62 V, -40 C and 125 C (``signoff sim signoff/mullion_iq.toml core_1g --samples 0`` at each corner). With four equal taps standing in for the combiner (benches/core_1g.sp) the extracted core gives 0.12°, 0.25°, 0.43° and 1.04° (note "Drawn core"), and the schematic core 0.03°, 0.26°, 0.13° and 0.33°, so the layout adds between about 0 and 0.7°, beside the 0.4° budgeted. On the schematic core the crossing ff, 1.62 V, 125 C gave 0.16° (``make crossings``, stand-in load). No run needs the always-on Q switch.
   * - 8
     - Phase terms were not scaled with frequency, so the typical image rejection at 868 MHz was overstated.
     - Minor, the stretch row
     - Every phase term scales with frequency. 40 dB at tt needs 0.7° or less at 868 MHz.
     - ``signoff sim signoff/mullion_iq.toml core_1g --corner tt --samples 0 --at flo=868e6`` on the schematic core, with four taps standing in for the combiner, gave best code 31, 0.117° and 45.7 dB at the best code (note "Crossings of the ranges"). On the extracted core, loop_868_ref at tt in ``make loop-codes`` ends on code 32 with a phase error after trim of 0.42° and 46.3 dB, inside the 0.7°.
   * - 9
     - The half-LSB leg was on during the trials and off after them, so each trial tested code + 0.5 and the final code was 0.5 to 1.5 LSB low. With balance at x = 3.4 the search ended on code 2, 0.78 dB off, which alone limits image rejection to 27 dB.
     - Blocks image rejection wherever balance falls in the upper part of a step
     - The leg is off during the trials and on from done, so the search ends on floor(x) and the setting floor(x) + 0.5 lies within 0.5 LSB of x (note "Half-LSB leg runs the other way round").
     - The project row search_rounding (bench rounding, the sequencer's Icarus testbench with an ideal detector) holds the final setting within 0.5 LSB of x. In ``signoff sim signoff/mullion_iq.toml rounding`` the worst of 409 cases is 0.4994 LSB, x = 3.4 ends on code 3, and x = 32.83 and 32.40 both end on code 32 (setting 32.5). tests/test_sequencer.py runs the same testbench. The loop decks with an AC reference compare the loop's code with the best AC code in the final state (row 1).
   * - 10
     - The benches of the rows held to the extracted core (image rejection, phase error at 1 GHz, swing) ran the schematic core. With 1.0° from layout in place of the budgeted 0.4°, the schematic would pass phase_error_1g at 1.6° while the extracted core misses at 2.6°.
     - Passes rows wrongly
     - loop_433, loop_868 and core_1g must run the extracted iq_core netlist. Until the core is drawn, those four rows stay open in the pending list (extracted_rows) whatever their schematic figure (note "Benches of the extracted-core rows").
     - iq_core is a listed cell with its layout in signoff/mullion_iq.toml, so loop_433, loop_868 and core_1g run the extracted core (capacitance only), and signoff/iq_core.toml signs the drawn core alone with DRC, LVS, extraction and the phase row (note "Drawn core"). On the extracted core, in the sign-off run of ``.ci/run`` on a clean clone on 2026-12-21, loop_433 gives at least 35.8 dB (ff) and loop_868 at least 43.5 dB (ff). core_1g, loaded by the detector after done, gives at most 1.44° (ss, 1.62 V, 125 C) and at least 301.8 mV of swing (row 24).
   * - 11
     - With the current memory and Cf of 1 pF, a trial far from balance moves the integrator by about 0.8 V in the two Q slots. At ff the OTA reached its rail, the summing node left virtual ground, and the Cf reversal turned that error into the wrong sign. The loop at 433 MHz and ff kept every trial bit and ended on code 63 with 4.1 dB of image rejection.
     - Blocks image_rejection_433 at ff
     - Two PMOS diodes across Cf, each in its own well, limit the Cf voltage to about half a volt, so the OTA stays off its rails (note "Far-from-balance and first decisions").
     - loop_433 at ff in ``signoff run signoff/mullion_iq.toml``. Copies of the detector bench with I and Q 8 dB apart at 433 MHz and 15 dB apart at 0.4 and 1.0 GHz decide right at ss and ff with 39 to 475 mV to spare.
   * - 12
     - Found by the review of the changed detector: the first decision after reset read about 3.6 mV more I-stronger than later ones at ss, 1.62 V, -40 C, and a Q-stronger first decision failed in 3 of 30 mismatch samples. The bench had tested only I first and Q second. The idle pair's common source floated, and its voltage at turn-on depended on how long the pair had been idle.
     - Blocks detector_sign
     - Two PMOS switches tie the idle pair's source to the dump, which sits at the pair's source voltage. The detector bench now decides Q first, then I, then Q, then equal.
     - Rows detector_sign and detector_sign_fast_hot in ``signoff run signoff/mullion_iq.toml``. With the same stimulus in three decisions the readings at ss, -40 C went from +10.3, +13.9, +13.8 mV to +16.4, +15.9, +16.3 mV. At 125 C the bench's first decision reads lower. In a copy with four Q-stronger decisions at ss, 1.62 V, 125 C they read 9.0, 11.8, 13.1 and 13.7 mV. The bench starts from a DC operating point without the LO, so the memory's first store ends 12 mV from its later value and the integrator's first reset level 3 mV (traced in the same run), and the later decisions still settle by about 1 mV each. In the IP the LO runs and the detector is powered while rst_n is low. detector_noisy starts from power-down with the LO running, and its first decision reads at or above the later ones (samples 1 and 2 at ss, 125 C: -12.3 and -14.2 mV against -9.3 and -10.9 mV for the same sign later).
   * - 13
     - Found by the same review: after a far Q-stronger decision the next one lost about 4 mV at ss, -40 C, because Cf discharged through three switches in series with a time constant near 19 ns against 25 ns of reset.
     - Costs margin
     - The reset switch is 4 um wide. A switch straight across the Cf plates removed another 1.1 mV in a scratch run and was not kept.
     - A copy of the detector bench with an 8 dB Q-stronger decision before an I-stronger one at ss, -40 C: the second decision reads -15.3 mV against -16.3 mV after a near decision, a loss of 1.0 mV.
   * - 14
     - The first clamp diodes were lvt devices. At ff, 1.62 V, 125 C their leakage and its mismatch put a net current across Cf, and 3 of 30 mismatch samples decided wrong, with the equal-input residual spread over ±8 mV.
     - Blocks detector_sign_fast_hot
     - Regular-Vt diodes (pfet_01v8), which leak too little to matter and still clamp at ff, where the clipping happens.
     - Row detector_sign_fast_hot in ``signoff run signoff/mullion_iq.toml``. The three failing samples rerun with regular diodes gave margins of 11.0 to 12.7 mV.
   * - 15
     - The detector's decision noise, estimated from .noise, is 9.55 mV rms at the comparator input at ss, 1.62 V, -40 C, against 16.1 mV for 0.2 dB without mismatch and 6.8 mV for the mismatch seed with the least margin. A decision at exactly 0.2 dB then goes wrong about once in 20, and about once in four for that seed. Most of the noise is the bias cell's reference and mirror devices, passed to the integrator in the squarer's current.
     - Costs margin
     - Row 16.
     - Fixed by the design of row 16. ``make noise`` and the project row detector_sign_noisy cover it.
   * - 16
     - The noise budget could not be met through the bias cell. With the bias cell silent the squarer's own share at ss, -40 C was 3.40 mV, and with the OTA, comparator and kT/C 3.54 mV against 2.5 mV. A filter that settles to 0.1 % in the 100 ns before the first reset slot has its corner above 11 MHz and removes 9 % of the noise at 5 MHz.
     - Blocks the noise budget and the phase decision
     - The detector mirrors copy a diode of their own through a 220k and 1.8 pF filter, the squarer's mirror and sink lines are filtered the same way, and its stack and cascode nodes have 7 pF each. Every filter node is held by a diode that runs through power-down, so it keeps its charge. The squarer's sinks are longer, the combiner's tail diode takes 80 uA so that it mirrors 1.25 times and not 10 times, and vbmux has 7 pF (note "Decision noise of the detector").
     - ``make noise`` at tt, ss at -40 C and 125 C, and ff, with the squarer at its signal current, and the project row detector_sign_noisy: 30 seeds each at ss, 1.62 V, -40 C and 125 C with seeded noise sources from the estimate, from power-up, all 60 right in the clean-clone sign-off run of the README (least margin 3.80 mV). With the memory sink back at 10/1 (row 23) tt, ss at 125 C and ff stay above 2.5 mV after three attempts (2.63, 2.71 and 3.14 mV), and ss at -40 C gives 2.25 mV (signoff/pending).
   * - 17
     - The first decision after the detector's power-up read about 10 mV towards Q at ss, 1.62 V, 125 C, because the integrator had not settled from power-down when the first sample was taken. With I stronger in the first decision, 3 of 6 mismatch samples decided wrong (a copy of detector_noisy with I first).
     - Blocks detector_sign after power-up
     - ibi runs through power-down, so the integrator stays biased, and the datasheet asks rst_n low for at least 300 ns. detector_noisy decides I first, 355 ns after pd falls, then Q, then I, while the detector bench decides Q first.
     - detector_noisy in ``signoff run signoff/mullion_iq.toml``. On sample 2 at ss, 125 C without the noise sources, I first read -8.2 mV with the integrator powered down and -18.2 mV with it biased, against -19.0 mV with no power-down at all.
   * - 18
     - From power-on the filtered lines settle slowly: at ss, -40 C the squarer's nbf is within 1 mV after 9.0 us, vcn and the stack after 5 us, the bias cell's line after 4.2 us. A calibration released 1 us after power-on decided wrong by about 0.56 V, and one at 4 us decided right with 1.5 mV less margin (runs of the review from vdd = 0).
     - Blocks calibration soon after power-on
     - The datasheet asks 10 us from supply and ibias to the first release of rst_n. A faster start-up (a bypass of the filter resistors while rst_n is low) is not built.
     - The review's runs only. No bench starts the IP from vdd = 0 (signoff/pending).
   * - 19
     - The squarer's output mirror at L = 1 µm pulled net1 down by 106 mV at ss, 1.62 V, -40 C, and left the core's cross devices 15 mV short of saturation.
     - Costs margin
     - MP4 and MP5 are back at L = 0.5 µm.
     - Detector bench at ss, -40 C without mismatch: the margin went from 11.9 to 14.1 mV (scratch copy of the run), and the noise at ff from 2.47 to 2.66 mV with one pair on (``make noise``).
   * - 20
     - MP3, which feeds the squarer's bias stack, works in triode at ss, 1.62 V, -40 C (VDS 0.17 V against VDSAT 0.20 V) and gives 6.6 uA against 8.8 uA in its diode. The stack current then follows vdd.
     - Costs margin
     - Not changed. It comes from the first stage's squarer and the sign rows hold with it.
     - detector_sign at ss, -40 C in ``signoff run signoff/mullion_iq.toml``.
   * - 21
     - The combiner's tails give 61 to 66 uA at ss, 1.62 V, -40 C against 100 uA, because their VDS is 0.20 to 0.25 V, so the squarer's input diodes run near 3 uA. The first stage's combiner gave 69 to 74 uA at the same point (scratch operating point with the first stage's cells).
     - Costs margin
     - Not changed. It is the same property of the first stage's combiner, about 10 % lower with the new bias chain.
     - detector_sign at ss, -40 C, and signoff/pending (detector_extracted_rows), where the input diodes' current sets how much the drawn wiring costs.
   * - 22
     - When the drain switches closed at power-up, the channel charge of the ibc mirror kicked the filtered line by 30 mV, which then decayed with a time constant of about 0.7 us. The mirror currents were 9 % high after release and drifted through the calibration.
     - Minor
     - A switch to vdd (M17) takes the ibc mirror's current in power-down, so the mirror never leaves saturation, and ibi runs through power-down.
     - detector_noisy (from power-up) in ``signoff run signoff/mullion_iq.toml``.
   * - 23
     - Found by the sign-off run of the changed design: with the squarer's memory sink at 4/4, its gate had to reach about 1.5 V to store the core's current at ff, 125 C, which it cannot below a 1.62 V supply. At ff, 1.62 V, 125 C the integrator then ran about 250 mV below its sample in every decision, and 29 of 30 seeds decided wrong.
     - Blocks detector_sign_fast_hot
     - The memory sink is back at 10/1, which costs the noise about 0.5 mV at tt and ff (signoff/pending).
     - detector_sign_fast_hot in ``signoff run signoff/mullion_iq.toml``. With 10/1 the first four seeds at ff, 1.62 V gave margins of 20.1 to 24.0 mV at -40 C and 10.2 mV at 125 C (``signoff sim signoff/mullion_iq.toml detector --corner ff --at vdd=1.62 --samples 4``).
   * - 24
     - core_1g stood four equal taps in for the combiner. After done pair B hangs on the I taps, and Q leads by 0.3 to 0.4° more at 1.0 GHz.
     - Minor
     - core_1g loads the core with the detector after done.
     - core_1g, signoff/mullion_iq.toml
