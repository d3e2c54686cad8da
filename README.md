# mullion-iq

mullion-iq is a wideband quadrature LO generator in SKY130 for a sub-GHz transceiver. It turns a differential LO of 0.4 to 1.0 GHz into I and Q drive for a passive mixer, with at least 28 dB of image rejection after calibration, on 1.62 to 1.98 V from -40 to 125 C.

A differential RC-CR network keeps I and Q at 90° at every frequency, and its amplitudes are equal where the trimmed R meets 1/(ωC). One 6-bit code sets the res_high_po banks of both branches. A code-modulated detector measures the power difference between I and Q at the outputs: the combiner sends I alone or Q alone into one squarer, alternately through each of its two input pairs, and a correlating integrator adds the I slots and subtracts the Q slots. The squarer's offset and gain and the pairs' mismatch cancel in that sum, and a current memory in the squarer stores its output in the reset slot, so that only the difference from it is integrated. A StrongARM comparator hands the sign to a SystemVerilog successive-approximation search, which settles the code in under 2 µs after reset.

```
 lo_p/lo_n ── Cin ─┬─ I bank (series R) ── C to ground ── follower ──┬────────────── ip/in
 1.0 V pk diff     │                                                 │
 behind 100 Ω      └─ C (series) ── Q bank (shunt R) ──── follower ──┼──┬─────────── qp/qn
                         ▲ trim[5:0], half                           │  │
                         │                             taps ──► mux (I, Q or park) ──► pair A / pair B
                    sequencer ◄── cmp ── StrongARM ◄── integrator (Cf reversed per slot) ◄── squarer
```

The [datasheet](doc/datasheet.md) gives the ports, the electrical characteristics at every corner, the calibration timing, the power by block, the detector's noise estimate, the Verilog-A model with its fitted parameters, the logic's checks and the curves across the band.

## Results

The rows below were judged by `signoff run signoff/mullion_iq.toml`, `signoff run signoff/iq_core.toml` and `signoff run signoff/bias.toml`, the whole runs at every corner, made by `.ci/run` on a clean clone with an empty HOME on 2026-12-21 (commit "Memory sink back at 10/1, since a 4/4 gate could not store the core's current below 1.62 V at ff, 125 C; ..."). All three ended SIGNOFF PASS, every planted fault was caught, and signoff/pending holds the open items as parts not yet built. The core (iq_core) and the bias cell are drawn in Magic and extracted with capacitance only, and every bench that holds them simulates the extracted netlist. The detector's four cells are drawn too, and so is the detector assembled from them, but its rows still run its schematic with wire estimates, because the drawn detector misses the sign at tt (signoff/pending). The sequencer acts in the transistor runs as compiled RTL through d_cosim, and its outputs reach the analog blocks through transistor-level sky130_fd_sc_hd buffers. The detector margins (the lesser integrator difference of a seed in the right direction) were read from the runs' logs of the same sign-off run. The rows of phase error and swing at 1.0 GHz come from core_1g as it now stands in signoff/mullion_iq.toml, which loads the core's outputs with the mixer gates, the top level's wire estimates and the schematic detector, its controls held at their levels after done: `signoff sim signoff/mullion_iq.toml core_1g --samples 0` at tt, ss and ff and `signoff sim signoff/mullion_iq.toml core_1g --corner tt --samples 16`, on 2026-12-22.

| Row | Limit | Worst | Where | Margin | Netlist | Bench |
|---|---|---|---|---|---|---|
| Image rejection after calibration, 433 MHz | ≥ 28 dB | 35.8 dB | ff | 7.8 dB | extracted core and bias, schematic detector | loop_433 |
| Image rejection after calibration, 868 MHz | ≥ 28 dB | 43.5 dB | ff | 15.5 dB | extracted core and bias, schematic detector | loop_868 |
| Calibration done, code steady, 433 MHz | ≤ 3 µs | 1.86 µs | every corner | 1.14 µs | extracted core and bias, schematic detector | loop_433 |
| Power at 868 MHz, calibration running | ≤ 12 mW | 5.64 mW | tt | 6.36 mW | extracted core and bias, schematic detector | loop_868 |
| Quadrature phase error at 1.0 GHz | ≤ 2.0° | 0.74° at the row's corners; 1.44° at ss, 1.62 V, 125 C (swing run) | ss | 1.26°; 0.56° | extracted core and bias, schematic detector after done as load | core_1g |
| Output swing at 1.0 GHz, 1.62 V, -40 C and 125 C | ≥ 250 mV | 301.8 mV | ss, -40 C | 51.8 mV | extracted core and bias, schematic detector after done as load | core_1g |
| Detector sign at 0.2 dB, 30 seeds, 1.62 V, -40 C and 125 C | all right | 60 of 60, least margin 6.27 mV | ss, 125 C (sample 27) | | schematic detector | detector |
| Detector sign, 30 seeds, ff, 1.62 V, 125 C (project row) | all right | 30 of 30, least margin 9.53 mV | ff (sample 22) | | schematic detector | detector |
| Detector sign with seeded noise, from power-up, I first, 30 seeds, 1.62 V, -40 C and 125 C (project row) | all right | 60 of 60, least margin 3.80 mV | ss, -40 C (sample 6) | | schematic detector | detector_noisy |
| Phase margin of the integrator OTA | ≥ 60° | 74.1° | ff | 14.1° | schematic | stability |
| Phase error at 1.0 GHz, 16 mismatch seeds at tt (project row) | ≤ 2.0° | 0.53° | tt, sample 16 | 1.47° | extracted core and bias, schematic detector after done as load | core_1g |
| Search rounding with an ideal detector, 409 cases (project row) | ≤ 0.5 LSB | 0.4994 LSB | tt | 0.0006 LSB | logic | rounding |
| Image rejection at 868 MHz (stretch) | ≥ 40 dB | 46.1 dB | tt | 6.1 dB | extracted core and bias, schematic detector | loop_868 |
| Model against the extracted core, Q over I at 64 codes, 868 MHz | ≤ 0.15 dB | 0.112 dB | tt, code 15 | 0.038 dB | model and extracted core | model |
| Amplitude mismatch after trim within 0.5 dB, 200 model draws at 1.62 V, 0.40 to 1.00 GHz (stretch) | ≥ 99 % | 100 % (worst draw 0.081 dB) | ss | | model | yield |
| Sequencer closed around the model, 45 cases over the band, three corners and mismatch draws | 0 failures | 0 | | | RTL and model | logic |
| Unknown outputs after reset, Icarus | 0 | 0 of 3223 samples | | | RTL | logic |
| Router violations of the sequencer, stock OpenROAD flow, sky130hd | 0 | 0 | | | routed layout | flow |
| Setup and hold slack, 5 % derate | ≥ 0 ns | 12.051 and 0.879 ns slow, 14.004 and 0.190 ns fast | hold at fast | 0.190 ns | routed layout | flow |
| ibs against the 10 µA reference (project row, signoff/bias.toml) | 0.85 to 1.15 | 0.918 and 1.088 | ss and ff | 0.068 and 0.062 | extracted bias cell | bias_currents |

The drawn core alone, in `signoff run signoff/iq_core.toml`, ends SIGNOFF PASS: no DRC error in the kit's KLayout deck and Magic's full rules, LVS matched for the core (256 devices, 18 ports) and the bias cell that the bench holds, and a phase error at 1.0 GHz of 0.12° (tt), 0.43° (ss) and 0.25° (ff) against 2.0°. Its bench, benches/core_1g.sp, stands four equal 25 fF taps into the mux park level in for the detector, which load I and Q alike. In the whole IP after done the mux holds pair B on the I taps, and Q leads by 0.3 to 0.4° more (rows above). The bias cell alone, in `signoff run signoff/bias.toml`, ends SIGNOFF PASS with DRC, LVS (29 devices, 12 ports), 933 fF of extracted wiring and its row.

The detector's decision noise, estimated from .noise with the squarer at its signal current (`make noise`, note "Decision noise of the detector"), is 2.63 mV rms at tt, 2.25 mV at ss, -40 C, 2.71 mV at ss, 125 C and 3.14 mV at ff, against 5.22, 9.55, 4.08 and 6.91 mV for the first detector without signal. The budget of 2.5 mV is met at ss, -40 C only, and the rest stands in signoff/pending. `make model-band` replays the model's search 2000 times a frequency with this noise, and with it scaled to stand for the least-margin seed of the sign rows, at tt, ss and ff: every search stays at or above 28 dB, the least being 32.3 dB (note "The model across the band").

In the recorded runs of `make loop-codes` (note "Final code against the best code by AC"), the loop ends on the best code of an AC sweep of all 64 codes at both frequencies and all three corners, on the extracted core. These runs, `make crossings` (note "Crossings of the ranges") and `make loop-seeds` (note "Calibration at 868 MHz over mismatch seeds") were made on the first stage's detector and bias cell and have not been run again.

The layout pictures are drawn by `make layout-plot` from build/layout. The calibration plot below was drawn by `make plots LOOP_RECORD=...` from the loop_868 record at tt of the sign-off run of the first stage's detector (extracted core, schematic detector): the search tries 32, 48, 40, 36, 34 and 33, and ends on 32 with 46.3 dB. The loop of the sign-off run above ends on the same code with 46.1 dB.

![Layout of iq_core](doc/iq_core_layout.png)

![Layout of the detector](doc/detector_layout.png)

![Layout of the bias cell](doc/bias_layout.png)

![Calibration at 868 MHz and tt](doc/loop_868_tt.png)

Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 125 C, res and cap low). Every open row and every part not yet built is listed in signoff/pending, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| lo_p, lo_n | input | LO, 1.0 V peak differential behind 100 Ω, AC-coupled inside |
| ip, in, qp, qn | output | mixer gate drive, 150 fF per side, DC about 0.45 V |
| ibias | input | 10 µA reference current, sunk |
| clk | input | 20 MHz code clock, CMOS levels |
| rst_n | input | active low for at least 300 ns, its rising edge starts a calibration; the first release comes at least 10 µs after power-on |
| done | output | high once the code is final |
| t0 to t5 | output | trim code read back, t0 the LSB |

## Calibration

After rst_n rises, two clocks synchronise the reset and six decisions of six slots follow, most significant bit first. In each decision the trial code is applied, the integrator is reset while the squarer's memory stores the current of I through pair B, the integrator output is sampled, and then I and Q pass through pair A and pair B in the order I(A), Q(B), Q(A), I(B). The comparator decides in the sixth slot (cmp = 1 means I is stronger, so the bit is cleared). The half-LSB leg of each bank is off during the search and turns on when done rises, so the final setting is code + 0.5 and the search rounds. done rises on the 38th clock edge after rst_n, the detector is then powered down and the code holds. The code is right for the temperature at which it was found. A code found at one end of the temperature range misses 28 dB at the other, so rst_n must be pulsed again after the temperature has moved. In power-down the combiner's tails and the squarer's output stop, while the detector's filtered bias lines and the integrator stay biased, so that the next calibration needs no settling of them.

## Running

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and its vlnggen script, OpenVAF, Verilator, Icarus Verilog, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD, GNU make and Python 3 with numpy, matplotlib and pytest (requirements.txt). The sky130A PDK must lie under `$PDK_ROOT`, and OpenROAD-flow-scripts' flow folder under `$FLOW_HOME`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While signoff/pending holds rows, the run of signoff/mullion_iq.toml ends with SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the sequencer library, the layout of every drawn block (build/layout/*.gds) and the Verilog-A model (build/model/mullion_iq.osdi) |
| `make calibrate` | runs one calibration at tt and 868 MHz (loop_868, extracted core) and prints its results. It prints nothing until it ends, which took about 20 minutes alone (note "Final code against the best code by AC") and 31 minutes in the sign-off run of the results above, on 8 busy cores |
| `make test` | builds everything, runs the Python tests, then `signoff run` on signoff/iq_core.toml and signoff/mullion_iq.toml |
| `make layout-plot` | draws doc/CELL_layout.png of every drawn block from its layout |
| `make plots` | draws doc/loop_868_tt.png from the record of `make calibrate`, or from the record that LOOP_RECORD names |
| `make core-ac`, `make threshold` | recorded runs: AC of iq_core over all codes, and the detector's decision threshold with Q leading and lagging |
| `make model-params` | runs the model bench at tt, ss and ff and writes the fitted parameters into model/params_*.spice |
| `make yield` | the 200-draw trim yield of the model at ss, written into its note |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, with its slack at the slow and fast corners |
| `make model-band`, `make datasheet-plots`, `make noise`, `make power` | recorded runs of the datasheet: the model across the band at tt, ss and ff, the AC band records of the extracted core (four equal taps standing in for the detector) and the datasheet's plots, the detector's decision noise estimate from .noise at tt, ss at -40 C and 125 C, and ff, and the power by block at tt, ss and ff |
| `make crossings`, `make loop-codes`, `make loop-seeds` | recorded runs, each written into its note: each block's shortest bench at the crossings of the ranges; both loops beside an AC reference core at tt, ss and ff, for the final code against the best code; and loop_868 at tt over five mismatch seeds |

CI runs `.ci/run`, which checks the tools, installs the Python packages and runs `make test`, where the drawn blocks' sign-off runs go beside the whole IP's. On a clean clone with an empty HOME, on this machine's 8 cores, `.ci/run` took 4934 s (82 min 14 s, as it printed) on 2026-12-21 at the commit of the results above, against the 35 minutes aimed at (signoff/pending). The spec check of mullion_iq took 4711 s of it. The 90 detector runs and the 60 runs of detector_noisy take 2 to 3 minutes each on the busy cores, loop_868 about 31 minutes and each core_1g run about 6 minutes. core_1g records 25 periods from 45 ns instead of 31 from 100 ns, and the detector benches run with KLU, both with the same figures to the printed digits. A first clean-clone run, one commit earlier, was stopped after about 55 minutes once its fast, hot, low-supply sign row had failed (design review row 23). A later clean-clone run with an empty HOME, on 2026-12-22 at the commit "The band records by AC name the four taps that stand in for the detector, ...", took 1442 s with nothing else running on the 8 cores (spec check 1363 s, loop_868 at tt about 9 minutes). All three configurations ended SIGNOFF PASS, every planted fault was caught, and every figure of the results table came out as the table gives it, the rows of core_1g included.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (rccr_network, sf_buffer, bias, combiner, squarer, integrator, comparator), drawn by hand, each size with its reason beside the device |
| spice/ | upper levels: iq_core, detector, sequencer (the d_cosim wrapper) and mullion_iq |
| layout/ | one Magic script a drawn block (iq_core, bias, combiner, squarer, integrator, comparator) and the script of their pictures |
| rtl/ | the sequencer and its cosimulation top |
| model/ | the Verilog-A model of network, followers and detector, its fitting from block benches, and the fitted parameters of each corner |
| flow/ | the OpenROAD flow script of the sequencer, its configuration and constraints |
| benches/ | ngspice decks, their post scripts, and the configurations of the recorded runs (records.toml, crossings.toml) |
| tools/ | the sine fit (amplitude mismatch, phase error and image rejection from the four outputs) and the scripts that write the recorded runs into their notes |
| tests/ | pytest tests, the sequencer's Icarus testbench, test cases and the planted faults |
| signoff/ | the configurations (mullion_iq, iq_core and bias), the copied limits and the pending list |
| doc/ | the datasheet, the design review table, the design notes and the plots |
