# The model across the band

`make model-band` runs model/band.py, which sweeps the Verilog-A model (note "Verilog-A model of the core and detector") by AC across the band and replays the sequencer's search on it. It needs no PDK and no signoff, and writes into build/datasheet/model_band. The datasheet's plots draw its curves under the extracted core's points of `make datasheet-plots`.

## Run

Each case is one ngspice deck of iq_core_model alone, as in the yield bench's draws: the LO at 1.0 V peak differential behind 100 Ω, 150 fF of mixer gate and 25 fF of detector tap on every output, and the trim bits behind 500 Ω. The deck runs all 64 codes, half leg off and on, by AC at 25 frequencies from 0.40 to 1.00 GHz in 25 MHz steps and at 433 and 868 MHz, and prints I and Q as complex values.

- After trim is the code that the search ends on with the model detector's own decision, d = det_gain (Aq² − Ai²) + det_residual with cmp when d < 0, on the trials with the half leg off. The final setting has the half leg on.
- Before trim is code 32 with the half leg on, the first trial.
- Image rejection comes from the amplitude ratio and the phase error of the setting, by the same formula as the sine fit's.

The script writes model_codes_CASE.dat (Q over I at 868 MHz at every code, half leg on), model_band_CASE.dat (code, mismatch, phase error and image rejection before and after trim at each frequency) and summary.txt. It reads both files back, and stops with a non-zero exit when a deck fails, a point is missing or garbled, or a parameter is absent. Two ngspice processes run at a time, and the five cases took 5.5 s.

## RC products

The cases are the three committed parameter files, each at its corner's supply and with its own detector gain and residual, and two spread cases built on tt. The product below is C3 (ci) times the unit resistance (the one-unit leg of bit 1, switch excluded).

| Case | ci (fF) | Unit resistance (Ω) | RC (ns) | RC against tt |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 499.9 | 7490 | 3.744 | 1.000 |
| ss, 1.62 V, -40 C | 564.1 | 8035 | 4.533 | 1.211 |
| ff, 1.98 V, 125 C | 439.6 | 6983 | 3.070 | 0.820 |
| rc073 | 439.9 | 6176 | 2.717 | 0.726 |
| rc136 | 559.9 | 9130 | 5.112 | 1.365 |

The corners span 0.82 to 1.21 of tt, short of the RC spread of 0.73 to 1.36 that the trim range is sized for (mullion-iq architecture, Budgets). The two spread cases cover the ends. They take the tt file with every poly resistor of the network (leg units, base legs and bias resistors) scaled by 0.85 × 0.97 or 1.15 × 1.06 (resistor spread with its head, and tempco) and every MIM capacitor (C1 to C6 and the followers' coupling capacitors) by 0.88 or 1.12. The switches, the wiring, the followers' other parameters and the detector stay at tt, so these cases test the trim range and its rounding, not a transistor corner.

## Results

From `make model-band`, build/datasheet/model_band (model):

| Case | Codes over the band | Least image rejection at code 32 | Least image rejection after trim | Largest mismatch after trim | Largest phase error |
|---|---|---|---|---|---|
| tt | 8 to 38 | 8.5 dB (0.40 GHz) | 36.3 dB (433 MHz) | +0.194 dB (433 MHz) | -1.56° (0.40 GHz) |
| ss | 12 to 48 | 10.7 dB (0.40 GHz) | 37.5 dB (425 MHz) | +0.194 dB (425 MHz) | -1.13° (0.40 GHz) |
| ff | 4 to 29 | 6.9 dB (0.40 GHz) | 34.0 dB (0.40 GHz) | -0.195 dB (433 MHz) | -1.99° (0.40 GHz) |
| rc073 | 2 to 24 | 6.0 dB (0.40 GHz) | 33.4 dB (0.40 GHz) | +0.233 dB (0.40 GHz) | -1.93° (450 MHz) |
| rc136 | 15 to 56 | 12.5 dB (0.40 GHz) | 39.6 dB (425 MHz) | -0.127 dB (425 MHz) | -0.90° (475 MHz) |

Every case stays inside the code range at both ends of the band, with two codes to spare at the low RC end and seven at the high end, and above 28 dB after trim at every frequency. The largest mismatch after trim, 0.233 dB at the low RC end and 0.40 GHz, lies inside the half step budgeted there (0.30 dB). The phase error after trim is largest at the bottom of the band and at low RC, where the specification sets no phase limit.

## Against the extracted core

At 868 MHz the model's mismatch less the extracted core's over the 64 codes (core_band, half leg on) is -0.112 dB at worst at tt (code 15), -0.097 dB at ss (code 31) and -0.148 dB at ff (code 15), the same figures as the model bench's agreement deck, although the model here drives plain capacitors instead of the mixer's switches and MIM taps. The model reads Q over I about 0.09 dB low, so at each of the 15 frequencies of core_band its search ends on the code that the extracted core's ideal detector gives or on the one below (tt, ss and ff at 868 MHz: 31, 40 and 23 against 32, 41 and 24). Its least image rejection after trim (36.3, 37.5 and 34.0 dB) is within 1.6 dB of the core's (34.7, 36.2 and 33.9 dB), and its phase error after trim lies up to 1.2° above the core's, the core's being the more negative. The closed loop around the model in the logic bench ended on 41 at ss and 868 MHz, one step from this replay's 40 (note "Sequencer around the model").

## With decision noise

The transistor loops run without noise, since ngspice's devices are silent in a transient. model/band.py therefore repeats the search 2000 times at each frequency of tt, ss and ff with Gaussian noise added to each decision's integrator difference, with the rms of the estimate from .noise at that corner with one pair on (note "Decision noise of the detector": 2.63 mV at tt, 2.25 mV at ss, -40 C and 3.14 mV at ff, 125 C), and numpy's generator at seed 1. Each corner runs once more with the noise scaled to stand for the mismatch seed with the least margin, by treating its loss of signal as more noise: 14.12/6.91 at ss, -40 C and 13.13/9.53 at ff, 1.62 V, 125 C (detector bench without mismatch, and the least seed of the clean-clone sign-off run), and the larger of the two at tt, which has no seeded sign row. That is pessimistic where the seed's loss is an offset.

| Case | Noise (mV rms) | Searches at or above 28 dB, worst frequency | Least image rejection of all searches |
|---|---|---|---|
| tt | 2.63 | 100 % | 35.5 dB (433 MHz) |
| tt, least seed | 5.37 | 100 % | 35.0 dB (450 MHz) |
| ss | 2.25 | 100 % | 37.5 dB (425 MHz) |
| ss, least seed | 4.60 | 100 % | 35.3 dB (500 MHz) |
| ff | 3.14 | 100 % | 32.4 dB (400 MHz) |
| ff, least seed | 4.33 | 100 % | 32.3 dB (425 MHz) |

From `make model-band` (build/datasheet/model_band, model). Every search of every case stays at or above 28 dB, and the noise costs at most 1.7 dB of the noiseless least (34.0 dB at ff). The model's parameter files are those of the first stage's detector, so its detector gain is not refitted to the changed design. This replays the model's search with noise taken from an estimate. It is not a transient of the transistor loop with noise, which ngspice can't run.
