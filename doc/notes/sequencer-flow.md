# Sequencer through the OpenROAD flow

The sequencer (rtl/sequencer.sv) goes through the kit's stock OpenROAD-flow-scripts on sky130hd, from synthesis (read_slang inside yosys) to a routed, filled layout and its GDS. `python3 flow/flow.py FOLDER` runs the flow in FOLDER/orfs with two threads, then times the routed result with OpenSTA at each corner on the extracted SPEF, one corner a session. The flow bench of signoff/mullion_iq.toml runs the same script in its run folder, and `make flow` runs it into build/flow. The flow's `make lvs` fails as installed, so the script stops at `make finish` and no LVS of the logic is run.

## Corners and constraints

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

Both corners are loaded while the flow repairs timing, and each is timed alone at the end. The kit has no library at 1.62 V, so 1.60 V stands in for the low end of the supply. The first routed layout, built with ss_100C_1v60 as the slow corner, was timed with all four candidate libraries by the same script. At 1.60 V the cold library is the slower one, so it became the slow corner.

| Library | Setup slack | Hold slack |
|---|---|---|
| ss_100C_1v60 | 12.121 ns | 1.068 ns |
| ss_n40C_1v60 | 11.905 ns | 0.943 ns |
| ff_n40C_1v95 | 13.961 ns | 0.189 ns |
| ff_100C_1v95 | 13.944 ns | 0.194 ns |

The constraints (flow/constraint.sdc) are:
- clk at 50 ns (20 MHz) with 0.25 ns of uncertainty, ideal until the tree is built and propagated after it,
- a derate of 0.95 early and 1.05 late, which the flow's repair and the final timing both read,
- cmp at most 10 ns after the falling edge that strobes the comparator, since the decision is taken on the next rising edge,
- rst_n as a false path, because it enters only the reset synchroniser,
- 0.02 pF and 5 ns of output delay on every output, for the hd buffers that drive the analog blocks.

Recovery and removal are timed from the synchroniser's second flop to the asynchronous resets of every other flop, the falling-edge flops reset_late and compare_late included.

## Repair after the clock tree

The stock CTS step repairs timing right after the tree is built. The flow instead sets SKIP_CTS_REPAIR_TIMING and runs flow/post_cts.tcl, which sets ::clock_tree_built, reads the SDC again (SDC_FILE is unset by then, so it comes in as SEQUENCER_SDC), repairs setup and hold at both corners with a hold margin of 0.2 ns and legalises the placement. In the first run this repair found 39 hold misses, the worst -0.059 ns on a removal check from the synchroniser, and inserted 30 hold buffers.

## Results

From `signoff sim signoff/mullion_iq.toml flow --corner tt --out build/flow-bench`, routed layout with extracted parasitics:

| Figure | Value | Limit |
|---|---|---|
| Router violations | 0 | 0 |
| Setup slack, slow | 12.051 ns | ≥ 0 |
| Hold slack, slow | 0.879 ns | ≥ 0 |
| Setup slack, fast | 14.004 ns | ≥ 0 |
| Hold slack, fast | 0.190 ns | ≥ 0 |

Synthesis gives 82 cells (982 µm², 23 flops) in an 80 × 80 µm die with a 64 × 64 µm core. The router had 23 violations after its first iteration and none after its seventh. The stock flow took 104 to 116 s on two threads in the runs we made, and the whole bench about 2 min.

Setup slack at both corners is set by the budget of cmp, and hold slack at fast by the removal checks and short flop-to-flop paths that the hold margin was aimed at. The script also writes layout.png beside its logs. We looked at it: a core of standard-cell rows under met4 and met5 power straps, fully routed, with pins on all four sides.
