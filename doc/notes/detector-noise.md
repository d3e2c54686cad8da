# Decision noise of the detector

The detector decides the sign of a small integrator difference once a decision, and the transistor runs cannot show how often noise turns that sign over. ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the figures below are an estimate built from .noise at fixed operating points. They are not a simulation of the clocked circuit.

## Method

The bench (benches/detector_noise.sp, schematic, run by `make noise`) builds the detector from its cells with the wire estimates of the detector level, feeds I and Q at their DC level of 0.5 V behind 150 Ω and 150 fF, and takes the three detector currents, vref and vbmux from the bias cell on the 10 µA reference. The sequencer's controls are static levels through hd buffers. The squarer's memory first stores its current in the reset slot (I through pair B, Cf shorted), and its gate is then held at that value while the integrator sits in slot S1 (I through pair A, hold open). A bench-only 1 MH inductor from vout to vg gives the integrator its DC operating point and is open above a few hundred hertz.

Four terms are added as independent noise at the comparator input:

- **Integrator input current.** The current from the squarer into the integrator is read by a zero-volt source. Its density is weighted by the transfer of the four 50 ns slots with signs +, −, −, + onto Cf (1 pF), which rejects every slow part of it, the stored memory current included.
- **OTA.** The output noise of the integrator with hold high, where both the sample (end of the reset slot) and the strobe (compare slot) are taken, double-sampled 225 ns apart.
- **Comparator.** The input-referred density of a copy of the StrongARM's 16/1 input pair and tail, biased with the tail on and the drains at vdd, over a noise bandwidth of 1/(2τ). τ is the integration time of the pair, read from a transient of the comparator cell deciding 1 mV, from the tail clock at half supply to the latch nodes' mean falling by 0.4 V.
- **Held charge.** kT/C of the 1 pF sample cap and the 1 pF track cap.

benches/detector_noise_post.py does the weighting on the spectra (1 kHz to 20 GHz) and sets the total against given integrator differences. The signal is the integrator difference that a 0.2 dB difference of I and Q makes in the detector bench: 20.8 mV at tt without mismatch, and 6.8 mV, the least margin over the mismatch seeds of the sign-off run (ss, -40 C, sample 24). The error probability assumes Gaussian noise, P = Q(signal / rms noise), for one decision at exactly 0.2 dB.

## Results

`make noise` ran the noise bench and the detector bench at tt. The other corners were run alone with `signoff sim benches/records.toml detector_noise --corner ss` (and `--at temp=125`) and `--corner ff`, and the detector bench at ss, -40 C and 125 C, with `--samples 0` for the nominal signal there. The least seed at ss, 125 C (7.8 mV) is that of the sign-off run, as given in the note "Sign test at ss, 125 C".

| Corner | Input current (mV) | OTA (mV) | Comparator (mV) | kT/C (mV) | Total rms (mV) | τ (ns) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 5.18 | 0.57 | 0.32 | 0.09 | 5.22 | 0.33 |
| ss, 1.62 V, -40 C | 9.50 | 0.94 | 0.24 | 0.08 | 9.55 | 0.67 |
| ss, 1.62 V, 125 C | 3.98 | 0.79 | 0.37 | 0.10 | 4.08 | 0.60 |
| ff, 1.98 V, 125 C | 6.87 | 0.60 | 0.44 | 0.10 | 6.91 | 0.23 |

| Case | Signal (mV) | Noise (mV) | Signal / noise | P(wrong sign) | Noise as I/Q difference (dB rms) |
|---|---|---|---|---|---|
| tt, no mismatch | 20.8 | 5.22 | 3.98 | 3 × 10⁻⁵ | 0.050 |
| ss, -40 C, no mismatch | 16.1 | 9.55 | 1.69 | 0.05 | 0.12 |
| ss, -40 C, least seed | 6.8 | 9.55 | 0.71 | 0.24 | 0.28 |
| ss, 125 C, no mismatch | 10.5 | 4.08 | 2.57 | 0.005 | 0.078 |
| ss, 125 C, least seed | 7.8 | 4.08 | 1.91 | 0.03 | 0.10 |

The post script prints the ratio and probability for 20.8 mV and 6.8 mV. The other rows set the printed total against their signal with the same formula. The noise bench takes about 12 s a corner, and `make noise` took 1 to 1.5 minutes with the detector bench.

The current into the integrator is nearly all of it. At 5 MHz the bias cell gives 74.5 % of that current's noise power at tt and 86.7 % at ss, -40 C, and the squarer most of the rest (25.3 % and 12.8 %). The bias cell's share comes from its 1/0.5 reference diode (XM1), the 1/0.5 mirror that feeds the squarer (XM13) and the 1/0.15 pass device in the reference path (XM10), and at tt 77 % of it is flicker noise. Any change of the squarer's bias current during S1 to S4 reaches Cf in full, and only what is slower than the slots cancels.

## What this means

The 0.2 dB sign row is met in noiseless transients, 60 of 60 and 30 of 30. With this estimate, a decision at exactly 0.2 dB goes wrong about once in 30,000 at tt, once in 20 at ss, -40 C without mismatch, and about once in four for the seed with the least margin. The row as written holds, because it is judged on transients, but the detector does not resolve 0.2 dB reliably at ss, -40 C.

The effect on the trim is smaller than this suggests. The noise acts as an error of 0.05 dB rms (tt) to 0.12 dB rms (ss, -40 C) in the balance that the search finds, against a half step of 0.13 dB at 868 MHz and 0.26 dB at 433 MHz. A mistaken decision near balance moves the code by one step, which the image rejection rows at 433 and 868 MHz still cover. None of this has been run in the loop, since its transient has no noise.

The design is unchanged. Larger bias devices in the detector current path, or a low-pass filter on the squarer's bias line, should reduce the dominant term, and we have not tried either.

## What the estimate leaves out

- The LO. The squarer's operating point with signal present differs from the DC one, and the squarer's noise with 17 µA of squared current is larger than at zero signal. Noise of the followers and the network near the LO frequency, which the squarer mixes down, is also left out.
- The slot switching itself. Each slot is taken as stationary in S1's state, so the pair handovers, the Cf reversals and the charge they move are not in the estimate, and neither is the noise sampled at each Cf reversal.
- The comparator beyond its input pair. The latch's regeneration noise and any metastability are left out, and τ depends on the 0.4 V chosen for the end of integration.
- Supply and reference noise. vdd is ideal and the 10 µA reference is a noiseless source, so noise of the chip's reference is not included.
- Mismatch. Every run is nominal, and the least-margin case pairs the nominal noise with a mismatch seed's signal.
- The model and the extracted core. The detector is schematic, and no figure here comes from the model.
