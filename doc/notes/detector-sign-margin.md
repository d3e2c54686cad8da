# Sign test at ss, 125 C

The sign row runs the detector testbench over 30 mismatch samples at ss, 1.62 V. At 125 C the current design decides correctly in 27 of the 30 samples, so the row is missed. All three misses are in the decision where Q is 0.2 dB stronger.

| Run (ss, 1.62 V, 125 C, 30 samples) | Right | Difference, Q stronger (mV) | Residual, equal (mV) |
|---|---|---|---|
| sample switch W = 1 um | 7 | 3.6 to 6.6 | -2.9 to -1.0 |
| sample and track switches W = 4 um (current) | 27 | 2.5 to 5.9 | -3.3 to -1.0 |
| as above, track PMOS opened one inverter late | 25 | 2.5 to 5.9 | -3.3 to -1.0 |

The integrator side is the same in the last two runs, so the spread of the decisions comes from the comparator. Its offset, including the injection of the two 4 um switches, reaches about 3 mV, and the equal-input residual takes 1 to 3 mV of the Q-stronger margin in the same direction. The last variant was reverted.

Two changes should close the row:

- Remove the sample-side drift described in the equal-input residual note, which costs about 1 mV in every decision after the first.
- Cut the comparator offset, either by a larger pair once the tail no longer drifts (a 32/1 pair made the drift worse) or by a preamplifier ahead of the StrongARM.

The row has not been run at -40 C with mismatch. Nominal runs pass at tt and at ss, -40 C and 125 C.

The whole `signoff run signoff/mullion_iq.toml` made with this design gave 30 of 30 at -40 C and 27 of 30 at 125 C (samples 17, 22 and 23 wrong, each on the Q-stronger decision). Over the 30 samples at 125 C the equal-input residual was -3.3 to -1.0 mV and the Q-stronger difference 2.5 to 5.9 mV; at -40 C they were -2.3 to +0.9 mV and 3.2 to 9.0 mV.

## Second attempt: current memory, tail reset and Cf of 1 pF

The changes are described in the note "Current memory in the squarer". The detector testbench now takes its three currents, vref and vbmux from the bias cell, fed from the 10 uA reference as in the IP, and prints margin_mv, the lesser of the two decisions' integrator differences in the right direction.

Scratch runs of the testbench with the new cells and the 2 k zero resistor (`signoff sim` of the detector bench with `--samples 30`, 30 fixed seeds each, schematic):

| Condition (1.62 V) | Right | margin_mv | Residual, equal (mV) |
|---|---|---|---|
| ss, -40 C | 30 of 30 | 4.2 to 22.0 | -2.0 to +2.4 |
| ss, 125 C | 30 of 30 | 9.9 to 17.2 | -0.9 to +2.0 |
| ff, -40 C | 30 of 30 | 19.5 to 35.3 | -1.7 to +6.8 |
| ff, 125 C | 30 of 30 | 11.0 to 16.8 | -2.5 to +2.1 |

The resistor was then raised to 3 k for the phase margin at ff, which leaves the decisions alone. The figures of the finished cells are those of `signoff run signoff/mullion_iq.toml` (rows detector_sign and detector_sign_fast_hot).

At ss, -40 C the margin spreads more than at 125 C, because the gain of the squarer itself moves with mismatch there: both decisions' differences scale together, from about 10 mV (sample 6) to about 22 mV (sample 28). The least margin of the 30 samples, 4.2 mV, is above the comparator offset of about 3 mV seen in the first attempt, and every decision was right, but this corner keeps the least room.

## Third attempt: the review fixes

The review of the changed detector and the whole-loop run found three more faults, described in the note "Far-from-balance and first decisions": a wrong sign when the integrator clipped far from balance, a first decision that read differently from later ones, and the lvt clamp diodes leaking at 125 C. With the idle pair's source tied to the dump, regular-Vt clamp diodes and the 4 um reset switch, the sign-off run of `.ci/run` on a clean clone gave (schematic, 30 fixed seeds each):

| Condition (1.62 V) | Right | margin_mv | Residual, equal (mV) |
|---|---|---|---|
| ss, -40 C | 30 of 30 | 6.8 to 21.2 | -1.4 to +2.3 |
| ss, 125 C | 30 of 30 | 7.8 to 12.7 | -0.5 to +2.6 |
| ff, 125 C | 30 of 30 | 10.7 to 14.4 | -3.5 to +0.8 |

The ff row comes from `signoff sim signoff/mullion_iq.toml detector --corner ff --samples 30` on the same cells, which also ran ff at -40 C (30 of 30, margin 15.1 to 33.5 mV). Both rows, detector_sign and detector_sign_fast_hot, are met. The least margin is again at ss, -40 C, where the squarer's gain spreads most with mismatch.
