# Decision noise of the detector

The detector decides the sign of a small integrator difference once a decision, and noise on that difference turns the sign over near balance. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise is estimated from .noise at fixed operating points, and the sign test is then run again as a transient with seeded noise sources of that size.

The first detector had 9.55 mV rms at the comparator input at ss, -40 C, against 16.1 mV of signal at 0.2 dB. 87 % of it came from the bias cell's 1/0.5 reference diode, its 1/0.5 mirror into the squarer and its 1/0.15 pass device, and the squarer multiplied that current by its own mirrors (ibs reaches the output about five times over). The squarer made most of the rest.

## Design

Every line that biases a current source in the signal path is now filtered, and every filter node is held by a diode that runs through power-down, so it keeps its charge and the detector needs no settling of it before a decision.

- **Bias cell.** The detector mirrors copy a diode of their own (M16, 8/4, fed by the PMOS copy M15), not the 1/0.5 reference, whose size the followers' 60/0.5 sinks need. The gate line passes RF (220k) into CF (1.8 pF), a corner near 0.4 MHz. The mirrors are 8/4 units in one row: eight for ibc, one each for ibs and ibi.
- **ibc at 80 uA.** The combiner's tail diode MT1 is eight units at 80 uA and mirrors 1.25 times into the 100 uA tails, where a 10 uA diode mirrored 10 times. The noise of the ibc mirror and of MT1 reaches the tails four times weaker.
- **Power-down.** ibc passes a drain switch (M10) and, in power-down, a second switch (M17) takes its current to vdd, so M12 never leaves saturation and no channel charge kicks the filtered line when pd falls. ibs and ibi run through power-down. The squarer's output mirror is opened by MPD, a PMOS in its common source, whose noise is common to MP4 and MP5.
- **vbmux** has 7 pF. Its noise reaches the pairs' gates in common, and with signal on the pairs it becomes gain noise.
- **Squarer.** RF1 and CF1 filter the ibs line into MP2, MP3 and MP11, and RF2 and CF2 the nb line into the sinks MN2 and MN3. The bias stack (net2) and the cascode gate vcn have 7 pF each. The sinks and their diode are 2 µm long. The memory sink MN6 stays at 10/1 and the output mirror at L = 0.5 µm. A 4/4 memory sink halved its noise, but at ff, 1.62 V, 125 C its gate could not store the core's current below vdd, and the sign row there failed in 29 of 30 seeds (design review row 23). L = 1 µm on the output mirror pulled net1 down by 106 mV at ss, -40 C and cost the core its headroom (design review row 19).

The design review (rows 16 to 22) holds the faults found in the changed design and their fixes.

## Method

The bench (benches/detector_noise.sp, schematic, `make noise`) builds the detector from its cells with the detector level's wire estimates, biases it from the bias cell (extracted, as in every bench), and holds the squarer's memory gate at the value that it stores in the reset slot. Four terms are added as independent noise at the comparator input:

- **Integrator input current.** Its density, read by a zero-volt source, is weighted by the transfer of the four 50 ns slots with signs +, −, −, + onto Cf (1 pF), which rejects every slow part of it.
- **OTA.** The integrator's output noise with hold high, double-sampled 225 ns apart.
- **Comparator.** The input-referred density of the StrongARM's input pair over a noise bandwidth of 1/(2τ), τ being the pair's integration time in a 1 mV decision.
- **Held charge.** kT/C of the 1 pF sample and track capacitors.

The squarer runs at its signal current. The taps are AC-coupled, so noiseless bench currents into tap_ip and tap_in set a DC difference at pair A's gates. At 250 mV peak differential a channel, the taps leave 0.15 V peak differential at the pair gates, so ±53 mV has the same mean square (one pair on), and ±75 mV twice it (both pairs on, as the phase decisions will have). A DC difference also turns the low-frequency noise at the pair gates into squared current, which the LO moves to fLO. The bench therefore loads each tap node with a noiseless 5.6k to vbmux, the impedance that it has at 868 MHz (23 fF of tap and about 10 fF of gate), and counts the pairs' own flicker noise in full, which overstates it. A run without signal is kept beside the two levels. The bench prints the squared current at each level (squared_single_ua and so on), read from the integrator's input with the memory holding the store made without signal.

## Results

The four commands of `make noise` were run on the built design (commit "Memory sink back at 10/1, ...") into build/datasheet, each `signoff sim benches/records.toml detector_noise` at its condition (schematic detector, extracted bias cell). Rms at the comparator input, mV:

| Condition | One pair on (total) | Squarer | Combiner | Bias cell | OTA | Comparator | Both pairs on | No signal | Squared current, one / both (µA) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.63 | 2.40 | 0.76 | 0.38 | 0.55 | 0.32 | 2.86 | 2.22 | 10.8 / 19.2 |
| ss, 1.62 V, -40 C | 2.25 | 1.96 | 0.56 | 0.04 | 0.91 | 0.24 | 2.42 | 2.00 | 9.7 / 16.0 |
| ss, 1.62 V, 125 C | 2.71 | 2.39 | 0.86 | 0.37 | 0.76 | 0.37 | 2.91 | 2.31 | 9.0 / 16.1 |
| ff, 1.98 V, 125 C | 3.14 | 2.81 | 0.81 | 0.90 | 0.57 | 0.44 | 3.17 | 3.05 | 6.7 / 12.5 |

The block shares split the integrator input current's term by each block's share of its density at 5 MHz. The held charge adds 0.08 to 0.10 mV everywhere.

- The total meets 2.5 mV at ss, -40 C only. At tt, at ss, 125 C and at ff it is 2.63, 2.71 and 3.14 mV, and the bias cell's share at ff is 0.90 mV against its 0.8 mV. These stand in signoff/pending.
- The squarer's share at ss, -40 C is 1.96 mV, inside its 2.3 mV. Its memory sink MN6 (10/1), its core devices (MC1 to MC6), the sinks and the output mirror carry most of it.
- The squared current is 7 to 11 µA with one pair on. The plan's 17 µA at tt was an estimate, and the squarer note gave 4 to 7 µA from a transient with the output held at vdd/2, so the DC level of this bench lies at the top of that range.

Against 0.2 dB of signal, 2.63 mV at tt is 0.03 dB rms of balance error at 868 MHz (19.8 mV of signal at tt without mismatch, `signoff sim signoff/mullion_iq.toml detector --corner tt --samples 0`).

## Attempts

The budget was taken in three steps. Each was run on scratch copies of the .noise bench's netlist at the four conditions (ngspice on the run folders of `signoff sim benches/records.toml detector_noise`), first without signal, as the first estimate was made:

| Step | Change | tt | ss, -40 C | ss, 125 C | ff |
|---|---|---|---|---|---|
| First detector | | 5.22 | 9.55 | 4.08 | 6.91 |
| 1 | bias cell: filtered gate line, the pass device removed, 2/4 mirrors | | 4.61 | | |
| 2 | squarer: filtered mirror and sink lines, sinks and memory sink longer, output mirror at L = 1 µm, ibc at 40 uA mirrored 2.5 times | 2.45 | 1.94 | 2.39 | 3.26 |
| 3 | 7 pF on the stack, ibc at 80 uA mirrored 1.25 times | 1.72 | 1.73 | 1.86 | 2.45 |
| 3, one pair on | 7 pF on vcn and vbmux as well, ±88 mV at the taps | 2.35 | | | 2.47 |
| 3, ±53 mV at the taps | output mirror back at L = 0.5 µm, mirrors 8/4, integrator biased through power-down | 2.15 | 1.82 | 2.28 | 2.66 |
| Built | memory sink back at 10/1 (`make noise`) | 2.63 | 2.25 | 2.71 | 3.14 |

The third step met 2.5 mV at every corner, with and without signal, with the output mirror at L = 1 µm and a 4/4 memory sink. That mirror cost 16 % of the detector's signal at ss, -40 C (design review row 19), the 2/4 mirrors left ibs 11 % low there, and the 4/4 memory sink could not store the core's current at ff, 1.62 V, 125 C (design review row 23), so all three went back. The memory sink alone added about 0.5 mV at tt and ff. A longer output mirror needs a lower bias stack first (design review row 20), and a memory sink between the two sizes (8/2, say) is the next attempt.

## Transient with noise

benches/detector_noisy.sp runs the sign test with two seeded Gaussian sources, each held for 1 ns, so their density is flat to 500 MHz and within 0.2 % up to 20 MHz, far past the band of the slot window. A current source at the integrator's input has the density that gives 2.11 mV on Cf through the slot pattern, and a voltage source at the comparator's input 0.94 mV (OTA, comparator and held charge). These are the larger of ss, -40 C and 125 C in the estimate with the 4/4 memory sink. The built design's estimate has 2.57 mV in the current term at ss, 125 C, 22 % more, and the bench has not been run with sources of that size (signoff/pending). signoff seeds each run, so each mismatch sample has its own noise. The bench prints the rms that it injected and the difference of each decision.

The detector starts in power-down. pd falls 20 ns in, and the first reset slot ends 355 ns later, which is what the sequencer gives after the datasheet's shortest rst_n pulse of 300 ns. The bench decides I stronger first, then Q, then I, the other order from the detector bench, so that the first decision after power-up is tested for both signs between the two benches. The project row detector_sign_noisy holds every decision right over 30 seeds at ss, 1.62 V, -40 C and 125 C. In the clean-clone sign-off run of the README all 60 runs decided right, with a least margin of 3.80 mV (ss, -40 C, sample 6) and 4.48 mV at 125 C (sample 6), and the current source injected 0.154 µA rms.

## What the estimate leaves out

- The slot switching. Each slot is taken as stationary, so the charge that the pair handovers and Cf reversals move, and the noise sampled at each reversal, are not in it.
- The LO itself, except through the DC level above. Noise of the followers near fLO, which the squarer mixes down, is left out.
- Supply and reference noise. vdd is ideal and the 10 µA reference is noiseless.
- Mismatch. The estimate is nominal; the transient with noise carries the mismatch.
