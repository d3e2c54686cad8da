# mullion-iq datasheet

mullion-iq is a wideband quadrature LO generator in SKY130. It turns a differential LO of 0.4 to 1.0 GHz into I and Q gate drive for a passive mixer, with at least 28 dB of image rejection after calibration, on 1.62 to 1.98 V from -40 to 125 C.

A differential RC-CR network keeps I and Q at 90° at every frequency. Their amplitudes are equal where the trimmed R meets 1/(ωC), and one 6-bit code sets the res_high_po banks of both branches. NMOS source followers drive the mixer's gates (150 fF per side). After reset, a code-modulated detector measures the power difference between I and Q at the outputs, and a successive-approximation search in the sequencer sets the code in under 2 µs. The detector is then powered down and the code holds.

```
 lo_p/lo_n ── Cin ─┬─ I bank (series R) ── C to ground ── follower ──┬────────────── ip/in
 1.0 V pk diff     │                                                 │
 behind 100 Ω      └─ C (series) ── Q bank (shunt R) ──── follower ──┼──┬─────────── qp/qn
                         ▲ trim[5:0], half                           │  │
                         │                             taps ──► mux (I, Q or park) ──► pair A / pair B
                    sequencer ◄── cmp ── StrongARM ◄── integrator (Cf reversed per slot) ◄── squarer
```

The detector sends I alone or Q alone into one squarer, alternately through each of the combiner's two input pairs. A correlating integrator adds the I slots and subtracts the Q slots, so the squarer's offset and gain and the pairs' mismatch cancel. A current memory in the squarer stores its output in the reset slot, and only the difference from it is integrated. A StrongARM comparator hands the sign to the search.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| lo_p, lo_n | input | LO, 1.0 V peak differential behind 100 Ω, AC-coupled inside |
| ip, in, qp, qn | output | mixer gate drive, 150 fF per side, DC about 0.45 V |
| ibias | input | 10 µA reference current, sunk |
| clk | input | 20 MHz code clock, CMOS levels |
| rst_n | input | active low for at least 300 ns, its rising edge starts a calibration |
| done | output | high once the code is final |
| t0 to t5 | output | trim code read back, t0 the LSB |

## Electrical characteristics

Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 125 C, res and cap low). Min and Max are taken over the corners that the row names, and Typ is tt. The worst figure of each row is the one that comes closest to its limit.

The sign-off figures come from `signoff run signoff/mullion_iq.toml`, `signoff run signoff/iq_core.toml` and `signoff run signoff/bias.toml`, made by `.ci/run` on a clean clone with an empty HOME on 2026-12-21 (commit "Memory sink back at 10/1, ..."), the run of the project's results table. All three ended SIGNOFF PASS, every planted fault was caught, and signoff/pending holds the open items as parts not yet built. The figures of each corner were read from that run's table of values and logs. The rows of phase error and swing at 1.0 GHz come from later runs of core_1g, named below the table. The band figures come from `make datasheet-plots` (AC of the extracted core, with the trim code that the search gives for an ideal detector) and from `make model-band` (AC of the model, with the code that the search gives on the model detector). The band records and the model's parameter files were made on the first stage's detector and bias cell and have not been run again.

| Parameter | Conditions | Limit | Min | Typ | Max | Worst at | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| Image rejection after calibration | 433 MHz, every corner | ≥ 28 dB | 35.8 dB | 36.9 dB | 38.4 dB | ff | extracted core and bias, schematic detector | sign-off loop_433 |
| Image rejection after calibration | 868 MHz, every corner | ≥ 28 dB | 43.5 dB | 46.1 dB | 50.6 dB | ff | extracted core and bias, schematic detector | sign-off loop_868 |
| Image rejection after calibration (stretch) | 868 MHz, tt | ≥ 40 dB | | 46.1 dB | | tt | extracted core and bias, schematic detector | sign-off loop_868 |
| Image rejection after trim, by AC | 0.40 to 1.00 GHz, every corner | | 33.9 dB | 34.7 dB (least at tt) | | ff, 0.40 GHz | extracted core | datasheet-plots |
| Amplitude mismatch after trim, by AC | 0.40 to 1.00 GHz, every corner | | | 0.162 dB (largest at tt) | 0.185 dB | ff, 0.40 GHz | extracted core | datasheet-plots |
| Calibration done, code steady | 433 MHz, every corner | ≤ 3 µs | 1.86 µs | 1.86 µs | 1.86 µs | every corner | extracted core and bias, schematic detector | sign-off loop_433 |
| Quadrature phase error | 1.0 GHz, every corner | ≤ 2.0° | 0.12° (ff) | 0.20° | 0.74° | ss | extracted core and bias, schematic detector after done as load | core_1g |
| Quadrature phase error | 1.0 GHz, ss, 1.62 V, 125 C | ≤ 2.0° | | | 1.44° | ss, 125 C | extracted core and bias, schematic detector after done as load | core_1g (swing run) |
| Quadrature phase error, 16 mismatch seeds | 1.0 GHz, tt | ≤ 2.0° | 0.10° | | 0.53° | tt, sample 16 | extracted core and bias, schematic detector after done as load | core_1g |
| Quadrature phase error at the trimmed code, by AC | 0.40 to 1.00 GHz, every corner | | | 2.08° (largest at tt) | 2.08° | tt, 0.40 GHz | extracted core | datasheet-plots |
| Output swing, peak differential per channel | 1.0 GHz, 1.62 V, -40 C and 125 C | ≥ 250 mV | 301.8 mV | | 304.6 mV (125 C) | ss, -40 C | extracted core and bias, schematic detector after done as load | core_1g |
| Output swing, peak differential per channel | 1.0 GHz, at each corner's own supply and temperature | | 292.3 mV (tt) | 292.3 mV | 301.8 mV (ss) | tt | extracted core and bias, schematic detector after done as load | core_1g (293.7 mV at ff) |
| Power, calibration running | 868 MHz, tt | ≤ 12 mW | 4.77 mW (ss) | 5.64 mW | 6.58 mW (ff) | tt (row) | extracted core and bias, schematic detector | sign-off loop_868 |
| Detector sign at 0.2 dB, 30 seeds | 868 MHz, ss, 1.62 V, -40 C and 125 C | all right | least margin 6.27 mV | 19.8 mV (tt, no mismatch) | 60 of 60 | ss, 125 C (sample 27) | schematic detector | sign-off detector |
| Detector sign at 0.2 dB, 30 seeds | 868 MHz, ff, 1.62 V, 125 C | all right | least margin 9.53 mV | 13.1 mV (no mismatch) | 30 of 30 | ff (sample 22) | schematic detector | sign-off detector |
| Detector sign with seeded noise, from power-up, 30 seeds | 868 MHz, ss, 1.62 V, -40 C and 125 C | all right | least margin 3.80 mV | | 60 of 60 | ss, -40 C (sample 6) | schematic detector | sign-off detector_noisy |
| Detector decision noise, estimate | 868 MHz, one pair on, by .noise | ≤ 2.5 mV rms (budget) | 2.25 mV rms (ss, -40 C) | 2.63 mV rms | 3.14 mV rms | ff | schematic detector | noise |
| Phase margin of the integrator OTA | every corner | ≥ 60° | 74.1° | 103.4° | 81.1° (ss) | ff | schematic | sign-off stability |
| Search rounding, ideal detector, 409 cases | logic | ≤ 0.5 LSB | | | 0.4994 LSB | tt | logic | sign-off rounding |
| Model against the extracted core, Q over I at 64 codes | 868 MHz, tt, by AC | ≤ 0.15 dB | | 0.112 dB | | tt, code 15 | model and extracted core | sign-off model |
| Amplitude mismatch after trim, 200 model draws (stretch) | 1.62 V, ss, 0.40 to 1.00 GHz | ≥ 99 % within 0.5 dB | 100 % (worst draw 0.081 dB) | | | | model | sign-off yield |
| Image rejection after trim, model by AC | 0.40 to 1.00 GHz, every corner | | 34.0 dB | 36.3 dB (least at tt) | | ff, 0.40 GHz | model | model-band |
| ibs against the 10 µA reference | every corner | 0.85 to 1.15 | 0.918 (ss) | 1.004 | 1.088 (ff) | ff | extracted bias cell | sign-off bias_currents |

The output swing row is set at 1.62 V on slow silicon, cold and hot. The runs at each corner's own supply and temperature come from the same core_1g runs.

core_1g loads each output with the mixer gates (150 fF), the top level's 20 fF of wire and the detector, with its controls held at their levels after done (sel, pair, rst, hold and pd high). The mux then holds pair B on the I taps, so I is loaded more than Q and Q leads by 0.3 to 0.4° more than with an equal load. Its figures come from `signoff sim signoff/mullion_iq.toml core_1g --samples 0` at tt, ss and ff, and `--corner tt --samples 16` for the mismatch row, on 2026-12-22. The drawn core alone is signed in signoff/iq_core.toml with four equal 25 fF taps into the mux park level in place of the detector (benches/core_1g.sp), where it gives 0.12°, 0.43° and 0.25° at tt, ss and ff.

The model row is judged at tt. The same bench at ss and ff, in the runs of `make model-params` that wrote the committed parameter files, gave 0.097 dB (code 31) and 0.148 dB (code 15). The yield row's draws move the model's resistor units, switches, base legs, bias resistors and capacitors with spreads taken from 16 seeded runs of the network's parts. The kit's mismatch of the MIM capacitors is only about 0.03 %, so the draws move the balance by well under one step and the worst figure is set by the rounding at ss (note "Amplitude mismatch after trim over model draws").

The band rows by AC are small-signal figures of the extracted core at the code that an ideal detector would choose. They are not rows of the specification. At 868 MHz and tt the AC gives 41.8 dB where the calibration transient gives 46.3 dB, on the same code 32 with the same AC mismatch (-0.089 dB), so the difference lies in the phase, which the AC reads as 0.73° at that code. The AC phase error passes 2.0° at 0.40 GHz and tt (2.08°), where the specification sets no phase limit, and the image rejection there is still 34.7 dB.

## Calibration timing

A calibration starts on the rising edge of rst_n. The detector is powered from the falling edge of rst_n, so rst_n must stay low for at least 300 ns, and its first release after power-on must come at least 10 µs after vdd and ibias, while the filtered bias lines settle (design review rows 17 and 18). Two clocks synchronise the reset, and six decisions of six 50 ns slots follow, most significant bit first. Each decision runs these slots:

| Slot | Input to the squarer | Integrator | What happens |
|---|---|---|---|
| RST | I through pair B | reset, then sampled | the trial code is applied, and the squarer's memory stores its current |
| S1 | I through pair A | integrates, Cf + | |
| S2 | Q through pair B | integrates, Cf − | |
| S3 | Q through pair A | integrates, Cf − | |
| S4 | I through pair B | integrates, Cf + | |
| CMP | I through pair B | holds | the comparator is strobed, and cmp = 1 (I stronger) clears the trial bit |

The half-LSB leg of each bank is off during the trials and turns on when done rises, so the final setting is code + 0.5 and the search rounds. done rises on the 38th clock edge after rst_n, 1.86 µs after its release in every loop run, the detector is then powered down and the code holds. The code is right for the temperature at which it was found. A code found at one end of the temperature range misses 28 dB at the other, so rst_n must be pulsed again after the temperature has moved. The first trial is code 32.

![Calibration at 868 MHz and tt](loop_868_tt.png)

The plot is loop_868 at tt from the clean-clone sign-off run (extracted core and bias, schematic detector). The search tries 32, 48, 40, 36, 34 and 33 and ends on 32, with 46.3 dB.

## Power by block

`make power` runs the IP at 868 MHz with one supply for each block, over the first two decisions of a calibration, at each corner (note "Power by block"). These runs were made on the design of commit "Bias dump switch and integrator bias through power-down, ..."; the later change of the memory sink's size moves no supply current.

| Block | Netlist | tt (mW) | ss, 1.62 V, -40 C (mW) | ff, 1.98 V, 125 C (mW) |
|---|---|---|---|---|
| I and Q followers (iq_core) | extracted | 4.106 | 3.649 | 4.566 |
| Integrator | schematic | 0.600 | 0.461 | 0.746 |
| Combiner | schematic | 0.486 | 0.324 | 0.677 |
| Squarer | schematic | 0.270 | 0.190 | 0.358 |
| Bias cell | extracted | 0.173 | 0.141 | 0.208 |
| Sequencer output buffers | hd cells | 0.003 | 0.003 | 0.006 |
| Comparator | schematic | 0.001 | 0.001 | 0.003 |
| Sum | | 5.639 | 4.768 | 6.562 |

The sequencer's logic acts through d_cosim and is not counted. After done the combiner's tails and the squarer's output are off, while the integrator, the detector's bias lines and the squarer's bias diodes stay on, so that the next calibration needs no settling of them. core_1g runs in that state, and there the bias cell and the detector together draw 1.09 mW at tt, 0.80 mW at ss and 1.64 mW at ff, beside the core's 4.12, 3.66 and 4.57 mW (extracted bias cell, schematic detector, runs of the electrical characteristics).

## Detector decision noise

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the decision noise is an estimate from .noise at the operating points of the integrating and holding slots, with the squarer at its signal current (`make noise`, note "Decision noise of the detector"). It is taken at the comparator input, where 0.2 dB between I and Q makes 19.8 mV at tt without mismatch (detector bench).

| Condition | Rms noise, one pair on (mV) | Both pairs on (mV) | No signal (mV) | Squarer's share (mV) | Bias cell's share (mV) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.63 | 2.86 | 2.22 | 2.40 | 0.38 |
| ss, 1.62 V, -40 C | 2.25 | 2.42 | 2.00 | 1.96 | 0.04 |
| ss, 1.62 V, 125 C | 2.71 | 2.91 | 2.31 | 2.39 | 0.37 |
| ff, 1.98 V, 125 C | 3.14 | 3.17 | 3.05 | 2.81 | 0.90 |

The budget is 2.5 mV at every corner, with the squarer's share within 2.3 mV at ss, -40 C and the bias cell's within 0.8 mV. ss at -40 C meets it, and tt, ss at 125 C and ff miss it by 0.1 to 0.6 mV (signoff/pending). The first detector gave 5.22 mV at tt and 9.55 mV at ss, -40 C without signal, most of it from the bias cell. At tt the noise is 0.03 dB rms of balance error at 868 MHz. The project row detector_sign_noisy runs the sign test as a transient with seeded noise of the estimated size, from power-up, over 30 seeds at ss, 1.62 V, -40 C and 125 C (electrical characteristics). The estimate leaves out the slot switching, the followers' noise near fLO and supply and reference noise. `make model-band` replays the model's search 2000 times at each frequency with this noise on every decision, and once more with the noise scaled to stand for the least-margin seed of the sign rows (note "The model across the band"): every search at tt, ss and ff stays at or above 28 dB, the least being 32.3 dB (ff, 425 MHz, least seed).

## Across the band

The plots are drawn by `make datasheet-plots`. The points are an AC sweep of the extracted core over all 64 codes at 15 frequencies at tt, ss and ff (benches/core_band.sp, half leg on), with four equal 25 fF taps into the mux park level standing in for the detector. The trimmed code at each frequency is the one that the search would end on with an ideal detector, the largest code whose setting lies at or below the balance point, so that code + 0.5 lies nearest it. At 433 and 868 MHz these are exactly the final codes of the calibration loops at all three corners (10, 14, 6 and 32, 41, 24). Before trim means code 32 held in the final state.

The lines are the model alone by AC at 27 frequencies from 0.40 to 1.00 GHz, each corner with its own parameter file, run by `make model-band` (note "The model across the band"). There the search is replayed on the model detector's decision, with the trials at the half leg off and the final setting at the half leg on. The model reads Q over I 0.04 to 0.15 dB below the extracted core, so its search ends on the same code or one below. Its least image rejection after trim is 36.3, 37.5 and 34.0 dB at tt, ss and ff, against 34.7, 36.2 and 33.9 dB on the extracted core.

The same run covers the ends of the RC spread that the trim range is sized for. The parameter files of ss and ff give RC products (C3 times the unit resistance) of 1.21 and 0.82 of tt, so two further cases scale the tt file's poly resistors and MIM capacitors to 0.73 and 1.36 of tt. The model then trims to codes 2 to 24 and 15 to 56 across the band, with at least 33.4 dB of image rejection after trim (0.40 GHz, RC 0.73) and at most 0.233 dB of mismatch.

![Amplitude mismatch against code at 868 MHz](datasheet_mismatch_868.png)

![Phase error at the trimmed code](datasheet_phase_error.png)

![Image rejection before and after trim](datasheet_irr.png)

## Model

The Verilog-A model (model/mullion_iq.va, subcircuits iq_core_model and detector_model in model/iq_model.spice) stands for the network, the followers and the detector in the benches built on it. `make model-params` fits its parameters at each corner from block benches of the schematic cells, adds the extracted core's wiring capacitors onto the elements that they land on, and writes model/params_tt.spice, params_ss.spice and params_ff.spice (note "Verilog-A model of the core and detector"). The main parameters, side p (side n is the same without mismatch):

| Parameter | Element | tt | ss | ff |
|---|---|---|---|---|
| Unit resistance (Ω) | leg of bit 1, ileg_p1_r | 7490 | 8035 | 6983 |
| Switch on resistance, bit 5 (Ω) | ileg_p5_ron | 18.36 | 20.08 | 18.49 |
| Switch on resistance, bit 0 (Ω) | ileg_p0_ron | 614.1 | 690.7 | 624.1 |
| C1, input (fF) | cin_p | 4177 | 4675 | 3706 |
| C3, I to ground (fF) | ci_p | 499.9 | 564.1 | 439.6 |
| C5, series Q (fF) | cq_p | 499.9 | 564.1 | 439.6 |
| Bias conductance of the network (µS) | gbias_p | 100.1 | 93.39 | 107.3 |
| Base leg of a bank (µS) | ibase_p_g | 734.3 | 684.5 | 787.6 |
| Follower gain | sf_gain | 0.853 | 0.840 | 0.870 |
| Follower output resistance (Ω) | sf_rout | 143.9 | 127.5 | 166.4 |
| Follower coupling capacitor (fF) | sf_ip_cc | 522.7 | 586.9 | 462.4 |
| Follower gate capacitance, I and Q (fF) | sf_ip_cg, sf_qp_cg | 55.3, 65.5 | 55.4, 65.5 | 55.4, 65.5 |
| Detector gain (V/V²) | det_gain | 7.403 | 5.634 | 5.154 |
| Detector residual (mV) | det_residual | 1.533 | -0.320 | -1.081 |
| Capacitance of a, i and q to ground (fF) | cpar_a_p, cpar_i_p, cpar_q_p | 128.5, 95.2, 63.7 | 128.8, 95.4, 63.9 | 128.2, 94.9, 63.5 |
| Capacitance from a to q (fF) | cpar_aq_p | 23.0 | 23.0 | 23.0 |

The detector gain is the integrator difference at the strobe for each V² of Aq² − Ai² (peak differential), and the residual is that difference with equal inputs. The capacitances to ground and from a to q are lumped, and hold the extracted wiring with the schematic devices' own capacitance.

## Logic

The sequencer (rtl/sequencer.sv) is checked in two benches that run without corners. The figures come from the clean-clone sign-off run of the electrical characteristics.

| Check | Result | Run |
|---|---|---|
| Closed loop around the model, 45 cases | 0 failures, done at 1951.3 ns in every case | sign-off logic |
| Reset test in Icarus, rst_n asserted before the first clock, during a search and at done | 0 unknown outputs in 3223 samples | sign-off logic |
| Router violations, sky130hd, stock OpenROAD flow, routed | 0 | sign-off flow |
| Setup and hold slack, slow corner (ss_n40C_1v60) | 12.051 ns, 0.879 ns | sign-off flow |
| Setup and hold slack, fast corner (ff_n40C_1v95) | 14.004 ns, 0.190 ns | sign-off flow |

The closed loop runs the sequencer as the Verilator library of the transistor benches, around iq_core_model and detector_model in ngspice, with the parameters of tt, ss and ff, each nominal and with two mismatch draws, at 0.40, 0.55, 0.70, 0.868 and 1.00 GHz. A case fails when its final code is more than one step from the code whose final setting is nearest balance by the model's own AC, when done rises later than the 38th clock edge, or when the code moves after done (note "Sequencer around the model"). The reset test samples every output 1 ns after each clock edge and counts each x or z (note "Reset test of the sequencer").

The flow is timed on the extracted parasitics at 20 MHz with a derate of 0.95 early and 1.05 late. The kit has no library at 1.62 V, so the slow corner is at 1.60 V. Synthesis gives 82 cells with 23 flops, placed in an 80 × 80 µm die. The flow stops before LVS, since the flow's `make lvs` fails as installed (note "Sequencer through the OpenROAD flow").

## Layout

Every analog block is drawn in Magic by its own script in layout/, with the kit's device generators and its own wires. Each passes the kit's KLayout DRC deck and Magic's full rules, each but the assembled detector matches its schematic in LVS, and `make layout-plot` draws the pictures below.

| Block | Size (µm) | Devices in LVS | Wiring (fF) | Matching | Configuration |
|---|---|---|---|---|---|
| iq_core | 238 × 558 | 256 | 3837 | I and Q banks in common centroid, mirrored halves | signoff/iq_core.toml |
| bias | 210 × 129 | 29 | 933 | detector mirrors in one row around their diode, PMOS references in one array, dummies | signoff/bias.toml |
| combiner | 72 × 134 | 55 | 603 | pairs A and B as A B B A with dummies, mux switches beside the pair units in the same order | scratch run (note "Combiner layout") |
| squarer | 156 × 226 | 36 | 1596 | core in one common-centroid array, sinks and output mirror interdigitated | scratch run (note "Squarer layout") |
| integrator | 110 × 246 | 70 | 1163 | input pair and mirror in common centroid, the two Cf halves in one array | scratch run (note "Integrator layout") |
| comparator | 43 × 97 | 35 | 356 | input pair ABBA over BAAB with dummies, symmetric latch | scratch run (note "Comparator layout") |
| detector | 273 × 400 | fails | | the four cells above placed and wired; dp and dn mirror images, 107 µm each | DRC only in the build. LVS fails on the shipped netlist spice/detector.spice, whose six wire estimates no layout can match, and passes in a scratch run on a copy without them (note "Detector layout") |

The core and the bias cell are simulated from their extraction in every bench that holds them. No figure of this datasheet comes from the drawn detector. Every bench that holds the detector runs its schematic with wire estimates, because the drawn detector misses the sign at tt: extracted whole it holds 2.04 mV for a 0.2 dB Q decision and decides it for I. Extracted alone at tt, the combiner takes the 0.2 dB margin from 19.8 to 7.7 mV and the squarer to 11.7 mV, because the pair gate, tail and drain wiring loads nodes that the design estimated at 8 to 15 fF (signoff/pending). With the drawn detector the calibration at 868 MHz ends on a lower code than with the schematic detector, still above 28 dB, and misses the 40 dB stretch row at tt. At 1.0 GHz on ss, 1.62 V, 125 C it ends one code below the schematic detector, where the phase error passes 2.0°, so that corner misses the phase row (runs of the whole IP with the detector extracted, not kept as recorded runs).

![Layout of iq_core](iq_core_layout.png)

![Layout of the bias cell](bias_layout.png)

![Layout of the combiner](combiner_layout.png)

![Layout of the squarer](squarer_layout.png)

![Layout of the integrator](integrator_layout.png)

![Layout of the comparator](comparator_layout.png)

![Layout of the detector](detector_layout.png)

## Not yet run

- LVS of the sequencer's routed layout.
- The transistor calibration loop with noise (ngspice's devices are silent in a transient), and the detector noise with the LO running.
- The detector's rows on its extracted layout, the IP started from vdd = 0, and power after done (signoff/pending).
- `make loop-codes`, `make crossings`, `make loop-seeds`, `make model-params` and `make datasheet-plots` on the second stage's detector and bias cell.
