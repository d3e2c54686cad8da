# Sequencer cosimulation in ngspice

The sequencer runs in the transistor benches as compiled RTL. spice/sequencer.spice bridges clk, rst_n and cmp into a d_cosim instance that runs build/rtl/sequencer.vvp in Icarus, and every output leaves through a dac_bridge and a kit buffer (buf_4, or buf_2 on the static pd and done). The input bridges switch at half the supply with a single threshold, so a slow edge never reaches the RTL as x. Two problems were met while bringing this up.

## Timestep too small on a clock edge

With a transient step of exactly 10 ps, the scratch bench stopped at 485 ns with "Timestep too small" (a step of 1.25e-23 s) on a source node. The stop sits on a falling edge of the bench clock. It stayed at 485 ns when the reset release moved by one clock and when the clock started 50 ns later, and moved to 485.003 ns with a 3 ps clock offset, so it follows absolute time rather than the sequencer's state. It needs the d_cosim instance and a clock that reaches the input bridge through a kit buffer. A likely cause is the time accumulated over about 48,500 equal steps landing a rounding error away from the clock breakpoint, with XSPICE then cutting the step to that difference. The exact path inside ngspice was not isolated.

The same deck ran through at steps of 9.7 ps and 0.1 ns. In a reduced deck (clock buffer only) it also ran at 2, 5, 13 and 20 ps with d_cosim's default output delay of 1 ns, while an output delay of 200 ps failed at 10 ps. The model therefore keeps the default delay of 1 ns, which is harmless at a 50 ns clock, and benches should avoid a step that divides the clock period exactly. Note that `irreversible=0` also removes the error, but then the RTL is never stepped and the outputs stay low, so it must not be used.

## A second analysis in the same run

Every analysis re-initialises the d_cosim instance, and libvvp can start only one simulation in a process. With Icarus, a second analysis printed "This VVP simulation has already run" and "Warning: mismatched XSPICE/co-simulator input counts: 3/0", the sequencer's outputs sat at 0 for that analysis, and signoff voided the run. These orders were run with an unrelated RC in the same deck:

| Order in the control block | Analysis results | signoff |
|---|---|---|
| `tran`, then `ac` | both correct, sequencer outputs at 0 during `ac` | voided |
| `tran`, `alter` of the AC source, then `ac` | both correct, same messages | voided |
| `tran`, `reset`, then `ac` | both correct, same messages | voided |
| `ac`, then `tran` | `ac` correct, the sequencer never runs in `tran` | voided |

The loop decks with an AC reference (now loop_433_ref and loop_868_ref, outside CI) need an AC sweep of a reference core beside the calibration, so the sequencer now runs as a Verilator library built by ngspice's vlnggen script (build/rtl/sequencer_cosim.so). The same scratch deck with `tran` and then `ac` ran clean under signoff with it: the search ended on code 17 at x = 17.5, done rose on the 38th edge, and the RC read 0.70711 in the `ac`. The Icarus image is still what tests/test_sequencer.py runs.
