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

The rows below were judged by `signoff run signoff/mullion_iq.toml` and `signoff run signoff/iq_core.toml`, the whole runs at every corner, made by `.ci/run` on a clean clone with an empty HOME on 2026-12-21 (commit "Datasheet with the model across the band, the model's search with decision noise, design review row 15, README results of the model, logic and flow"). Both ended SIGNOFF PASS, with signoff/pending empty and every planted fault caught. The core (iq_core) is drawn in Magic and extracted with capacitance only, and loop_433, loop_868, core_1g and the iq_core configuration simulate that extracted netlist. Every other block is simulated from its xschem schematic with junction areas, and the wires between blocks are estimated loads. The sequencer acts in the transistor runs as compiled RTL through d_cosim, and its outputs reach the analog blocks through transistor-level sky130_fd_sc_hd buffers. The detector margins (the lesser integrator difference of a seed in the right direction) were read from the runs' logs of the same sign-off run.

| Row | Limit | Worst | Where | Margin | Netlist | Bench |
|---|---|---|---|---|---|---|
| Image rejection after calibration, 433 MHz | ≥ 28 dB | 35.8 dB | ff | 7.8 dB | extracted core | loop_433 |
| Image rejection after calibration, 868 MHz | ≥ 28 dB | 43.5 dB | ff | 15.5 dB | extracted core | loop_868 |
| Calibration done, code steady, 433 MHz | ≤ 3 µs | 1.86 µs | every corner | 1.14 µs | extracted core | loop_433 |
| Power at 868 MHz, calibration running | ≤ 12 mW | 5.49 mW | tt | 6.51 mW | extracted core | loop_868 |
| Quadrature phase error at 1.0 GHz | ≤ 2.0° | 0.43° at the row's corners; 1.04° at ss, 1.62 V, 125 C (swing run) | ss | 1.57°; 0.96° | extracted core | core_1g |
| Output swing at 1.0 GHz, 1.62 V, -40 C and 125 C | ≥ 250 mV | 302.6 mV | ss, -40 C | 52.6 mV | extracted core | core_1g |
| Detector sign at 0.2 dB, 30 seeds, 1.62 V, -40 C and 125 C | all right | 60 of 60, least margin 6.8 mV | ss, -40 C (sample 24) | | schematic | detector |
| Detector sign, 30 seeds, ff, 1.62 V, 125 C (project row) | all right | 30 of 30, least margin 10.7 mV | ff (sample 5) | | schematic | detector |
| Phase margin of the integrator OTA | ≥ 60° | 74.6° | ff | 14.6° | schematic | stability |
| Phase error at 1.0 GHz, 16 mismatch seeds at tt (project row) | ≤ 2.0° | 0.28° | tt, sample 1 | 1.72° | extracted core | core_1g |
| Search rounding with an ideal detector, 409 cases (project row) | ≤ 0.5 LSB | 0.4994 LSB | tt | 0.0006 LSB | logic | rounding |
| Image rejection at 868 MHz (stretch) | ≥ 40 dB | 46.3 dB | tt | 6.3 dB | extracted core | loop_868 |
| Model against the extracted core, Q over I at 64 codes, 868 MHz | ≤ 0.15 dB | 0.112 dB | tt, code 15 | 0.038 dB | model and extracted core | model |
| Amplitude mismatch after trim within 0.5 dB, 200 model draws at 1.62 V, 0.40 to 1.00 GHz (stretch) | ≥ 99 % | 100 % (worst draw 0.086 dB) | ss | 1 % | model | yield |
| Sequencer closed around the model, 45 cases over the band, three corners and mismatch draws | 0 failures | 0 | | | RTL and model | logic |
| Unknown outputs after reset, Icarus | 0 | 0 of 3223 samples | | | RTL | logic |
| Router violations of the sequencer, stock OpenROAD flow, sky130hd | 0 | 0 | | | routed layout | flow |
| Setup and hold slack, 5 % derate | ≥ 0 ns | 12.051 and 0.879 ns slow, 14.004 and 0.190 ns fast | hold at fast | 0.190 ns | routed layout | flow |

The drawn core alone, in `signoff run signoff/iq_core.toml`, ends SIGNOFF PASS: no DRC error in the kit's KLayout deck and Magic's full rules, LVS matched (256 devices, 18 ports), 3837 fF of extracted wiring, and a phase error at 1.0 GHz of 0.12° (tt), 0.43° (ss) and 0.25° (ff) against 2.0°.

In the recorded runs of `make loop-codes` (note "Final code against the best code by AC"), the loop ends on the best code of an AC sweep of all 64 codes at both frequencies and all three corners, on the extracted core. `make crossings` (note "Crossings of the ranges") runs each block's shortest bench at three crossings of the transistor and passive corners at 1.62 V, with every figure inside its limit, and `make loop-seeds` (note "Calibration at 868 MHz over mismatch seeds") gives 44.5 to 48.4 dB at 868 MHz and tt over five mismatch seeds, all on code 32.

![Layout of iq_core](doc/iq_core_layout.png)

The layout picture is drawn by `make layout-plot` from build/layout/iq_core.gds. The calibration plot below was drawn by `make plots LOOP_RECORD=...` from the loop_868 record at tt of the same sign-off run (extracted core): the search tries 32, 48, 40, 36, 34 and 33, and ends on 32 with 46.3 dB.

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

After rst_n rises, two clocks synchronise the reset and six decisions of six slots follow, most significant bit first. In each decision the trial code is applied, the integrator is reset while the squarer's memory stores the current of I through pair B, the integrator output is sampled, and then I and Q pass through pair A and pair B in the order I(A), Q(B), Q(A), I(B). The comparator decides in the sixth slot (cmp = 1 means I is stronger, so the bit is cleared). The half-LSB leg of each bank is off during the search and turns on when done rises, so the final setting is code + 0.5 and the search rounds. done rises on the 38th clock edge after rst_n, the detector is then powered down and the code holds. In power-down the combiner's tails and the squarer's output stop, while the detector's filtered bias lines and the integrator stay biased, so that the next calibration needs no settling of them.

## Running

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and its vlnggen script, OpenVAF, Verilator, Icarus Verilog, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD, GNU make and Python 3 with numpy, matplotlib and pytest (requirements.txt). The sky130A PDK must lie under `$PDK_ROOT`, and OpenROAD-flow-scripts' flow folder under `$FLOW_HOME`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While signoff/pending holds rows, the run of signoff/mullion_iq.toml ends with SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the sequencer library, the layout of every drawn block (build/layout/*.gds) and the Verilog-A model (build/model/mullion_iq.osdi) |
| `make calibrate` | runs one calibration at tt and 868 MHz and prints its results |
| `make test` | builds everything, runs the Python tests, then `signoff run` on signoff/iq_core.toml and signoff/mullion_iq.toml |
| `make layout-plot` | draws doc/CELL_layout.png of every drawn block from its layout |
| `make plots` | draws doc/loop_868_tt.png from the record of `make calibrate`, or from the record that LOOP_RECORD names |
| `make core-ac`, `make threshold` | recorded runs: AC of iq_core over all codes, and the detector's decision threshold with Q leading and lagging |
| `make model-params` | runs the model bench at tt, ss and ff and writes the fitted parameters into model/params_*.spice |
| `make yield` | the 200-draw trim yield of the model at ss, written into its note |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, with its slack at the slow and fast corners |
| `make model-band`, `make datasheet-plots`, `make noise`, `make power` | recorded runs of the datasheet: the model across the band at tt, ss and ff, the AC band records of the extracted core and the datasheet's plots, the detector's decision noise estimate from .noise at tt, ss at -40 C and 125 C, and ff, and the power by block at tt, ss and ff |
| `make crossings`, `make loop-codes`, `make loop-seeds` | recorded runs, each written into its note: each block's shortest bench at the crossings of the ranges; both loops beside an AC reference core at tt, ss and ff, for the final code against the best code; and loop_868 at tt over five mismatch seeds |

CI runs `.ci/run`, which checks the tools, installs the Python packages and runs `make test`, where the two sign-off runs go side by side. On a clean clone with an empty HOME, on this machine's 8 cores, `.ci/run` took 2012 s (33 min 32 s, as it printed) on 2026-12-21 at the commit of the results above. The spec check of mullion_iq took 1899 s of it and its planted faults 82 s, and the sign-off of iq_core ran beside it (its spec check 367 s). The longest single runs are the loops, which ended 17 minutes after the start of the spec check, and the 90 detector runs of about 50 s each fill the cores beside them. The model, yield, logic and flow benches added to this run take about 1, 1.5, 1 and 2 minutes alone. A second clean-clone run, at commit "Datasheet and README cite the clean-clone sign-off run; the model's draw deck prints a one-point AC group whole", took 1798 s (29 min 58 s) and gave every figure the same, mismatch samples included. Before those benches were added, two clean-clone runs took 1753 s and 1979 s.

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
