# Current memory in the squarer

The first detector subtracted a fixed replica and Iref from the squarer's core current. What was left, the static difference between core and replica plus Iref, was several microamperes against a squared signal of a few microamperes, and it moved by about 7 uA between -40 C and 125 C at ss. The integrator ramped by about 0.3 V in each slot and jumped by 0.5 V at each Cf reversal, while the result it had to keep was 3 to 8 mV. Part of the equal-input residual followed that excursion.

We replaced the replica and Iref by a current memory. The squarer's NMOS output sink (MN6, under its cascode) holds its gate on a 0.5 pF MIM. While rst is high, a transmission gate ties that gate to the output node, so MN6 sinks exactly the core copy of the reset slot, which carries I through pair B. The gate then holds, and in the four integrating slots only the difference from that stored current reaches the integrator. The memory's own error (switch injection, kT/C, the drain voltage step) is a constant current over S1 to S4 and cancels in the +, -, -, + correlation, and so does a linear droop.

The integrator's dump switch now opens while rst is high (dmp = hold and not rst), so that the squarer output settles at the memory's own gate voltage while it stores. In the second half of the reset slot (smp) the output is back on the dump at vref, so the step from the memory's gate voltage to virtual ground lands in the dump and not in Cf.

## Other changes
- The StrongARM tail floated while clk was low and drifted onto the sample through the gate capacitance of the input device, about 1.9 mV in every decision after the first at ss, 125 C. A PMOS (M12) now ties the tail to vdd while clk is low, so the input devices are off and the tail starts each decision at the same voltage. With only this change the equal-input residual at ss, 1.62 V, 125 C went from -2.30 to -0.44 mV.
- Cf is 1 pF (two 0.5 pF halves). With the static current gone the excursion near balance is about 20 to 30 mV, so the gain could be doubled. Far from balance the excursion is then large enough to need the clamp of the note "Far-from-balance and first decisions".
- RZ is 3 k. Without the static current the OTA's output stage sits at another operating point, and the phase margin at ff fell to 54 degrees with the 2 k resistor. With 3 k it is 75 degrees there.
- The replica, the fixed Iref and the NMOS diode that fed the sink are gone, which saves about 95 uA.

## Results

Detector bench with no mismatch, finished cells (`signoff sim signoff/mullion_iq.toml detector --corner CORNER --samples 0`, schematic). The bench decides Q 0.2 dB stronger first, then I, then Q again, then equal inputs:

| Condition | Q first (mV) | I later (mV) | Q later (mV) | Equal (mV) | margin_mv |
|---|---|---|---|---|---|
| tt | +21.5 | -20.8 | +24.5 | +0.20 | 20.8 |
| ss, 1.62 V, -40 C | +16.3 | -16.3 | +16.1 | +0.81 | 16.1 |
| ss, 1.62 V, 125 C | +10.5 | -14.1 | +14.6 | +1.54 | 10.5 |
| ff, 1.62 V, 125 C | +13.3 | -14.9 | +15.3 | -0.53 | 13.3 |

These include the fixes of the note "Far-from-balance and first decisions" (clamp diodes across Cf, the idle pair's source tied to the dump, a wider reset switch). The first detector gave -7.9 mV (I stronger), +3.9 mV (Q stronger) and -2.3 mV (equal) at ss, 1.62 V, 125 C. The equal-input residual is now below a tenth of the 0.2 dB signal, which is at most 0.02 dB of trim offset.

A part of the old residual depended on the LO frequency. At ss, 1.62 V, 125 C it was -3.86, -2.30 and -1.70 mV at 860, 868 and 877 MHz, with a 4 times larger filter capacitor on the squarer's node o changing nothing. The slot edges fall at a different LO phase in each case, so this part is likely charge moved at the edges by the instantaneous LO voltage, which the slot pattern does not twin. It was not traced further. In the IP it varies from decision to decision, since the LO and the clock are unrelated.

The store settles in about 2 ns after rst rises, with no ringing on the output node or the memory gate (waveform of the bench at ff, 1.62 V, 125 C, plotted and read).

Mismatch results are in the note on the sign test.
