# Far-from-balance and first decisions

Two faults of the detector with the current memory showed up outside the sign bench: one in the calibration loop and one in the review of the changed design. Both are fixed in the cells.

## Sign lost when the integrator clips

The loop at 433 MHz and ff ended on code 63 with 4.1 dB of image rejection (whole-loop run of `signoff run signoff/mullion_iq.toml --only faults`, whose clean pass runs every row). At the first trial code I is 7.9 dB stronger than Q there, and every decision came out Q-stronger.

A copy of the detector bench with I and Q 8 dB apart at 433 MHz and ff showed the cause. With Cf at 1 pF and no static current left, the two Q slots move the output by about 0.8 V, so the OTA reaches its rail in S2. The summing node then leaves virtual ground (it fell to 0.4 V), and when Cf is reversed at the start of S4 the plate voltages change sides with that error in them. The output ended 309 mV above its sample where it should have been below. The first detector, with 2 pF and the replica, happened to stay out of this case.

We put two PMOS diodes (MK1, MK2, 2/0.5, each in its own well tied to its source) across Cf, between out and vg. Beyond about half a volt across Cf they carry the excess current, so the OTA stays off its rails and vg stays at virtual ground. Near balance the integrator moves by tens of millivolts and the diodes carry nothing. The same 8 dB case then decided right at ff with 196 mV to spare, and 15 dB apart at 0.4 and 1.0 GHz it decided right at ss and ff. The phase margin of the OTA is unchanged (74.5 degrees at ff).

The diodes were first lvt devices. In 30 mismatch samples at ff, 1.62 V, 125 C three decisions then went wrong, the least margin was 0.8 mV and the equal-input residual spread from -8.7 to +7.6 mV. By estimate from a threshold near 0.15 V and the subthreshold slope at 125 C, such a diode leaks of the order of 0.1 uA near zero bias there, so a threshold mismatch of a few millivolts between the two leaves tens of nanoamperes across Cf, which is several millivolts over the four slots. This was not simulated on its own. The failing samples rerun with regular-Vt diodes (pfet_01v8) gave margins of 11.0 to 12.7 mV, and the same samples with no diodes gave 11.3 to 13.5 mV, so the regular devices leak too little to matter. The 8 dB case at ff still decides right, with 434 mV to spare.

## First decision after reset read differently

The review of the changed detector found that the first decision after reset read about 3.6 mV more I-stronger than later ones at ss, 1.62 V, -40 C, and that three of 30 mismatch samples failed a Q-stronger first decision. The bench had only tested I in the first decision and Q in the second, the two favourable positions.

Runs with the same stimulus in every decision isolated it. With Q 0.2 dB stronger three times, the decisions gave +10.3, +13.9 and +13.8 mV. An ideal bias, a stiff vref, a larger vref capacitor, a direct short across Cf during reset and a sample switch that also tracks during reset each left the gap in place. The cause is the idle pair's common source. When a pair's tail is steered to the dump, its source node floats, and its voltage when the pair is turned on again depends on how long it has been idle. Pair A is idle for 150 ns before S1 of every later decision, but for the whole reset before the first one, and nothing twins that edge.

Two PMOS switches (MX1, MX2) now tie the idle pair's source to the dump, which sits at the pair's source voltage. With them the three Q-stronger decisions at ss, -40 C gave +16.4, +15.9 and +16.3 mV, and the margin rose from about 10 to 16 mV there. At 125 C the first decision still reads about 4 mV lower (10.3 against 14.4 mV at ss, 1.62 V), which we have not traced.

## Reset of Cf

The review also showed that after a far Q-stronger decision the next one lost about 4 mV at ss, -40 C, because Cf was still discharging through the reset switch and two bridge switches in series (a time constant of about 19 ns against the 25 ns of reset). The reset switch is now 4 um instead of 2 um. A direct switch across the Cf plates removed about 1.1 mV of that loss in a scratch run, but was not kept, since the idle-source fix already left a wide margin.

## Bench

The detector bench now runs four decisions: Q stronger first, then I stronger, then Q stronger again, then equal. Each sign is decided after another decision, and Q also as the first decision after reset, which is the position that was unfavourable for it. I as the first decision is not tested.
