# Sequencer around the model

The logic bench (bench logic, `python3 benches/logic.py`) runs two parts. The first is the reset test in Icarus (note "Reset test of the sequencer"). The second closes the calibration loop through the Verilog-A model in ngspice and checks every final code against the model's own AC sweep (benches/logic_loop.py).

## Closed loop

Each case runs the sequencer as built for the transistor runs, the Verilator library build/rtl/sequencer_cosim.so through d_cosim, with input bridges at half supply and output bridges of 150 ps edges. It drives iq_core_model, and detector_model hands the sign back as cmp. The mixer gates are 150 fF and the detector taps 25 fF on every output. The LO is 1.0 V peak differential behind 100 Ω, the clock is 20 MHz with 200 ps edges, and rst_n rises at 90 ns, between two clock edges. The transient runs to 2.3 µs with a step of 37 ps, which stays off the clock's grid.

The cases are the committed parameters of tt, ss and ff (model/params_*.spice, each at its corner's supply), each nominal and with two mismatch draws (seeds 1 and 2, spreads from model/spreads_ss.spice), at 0.40, 0.55, 0.70, 0.868 and 1.00 GHz. That is 45 runs. Their expected codes come from an AC sweep of the same model and draw over all 64 codes with the half leg on, and the expected code is the one whose final setting is nearest balance.

A case fails when any of these holds:
- the final code is more than one step from the expected code,
- done rises later than half a clock after the 38th clock edge after rst_n (1975 ns here), or never,
- the code read 100 ns before the end differs from the code read at the end.

The bench prints `failures` (the count of failed cases) and lists each miss in its log. A miss stays in the list.

## Results

`signoff sim signoff/mullion_iq.toml logic --corner tt --out build/logic-bench` on the working tree gave 45 cases and 0 failures, with done at 1951.3 ns in every case. 38 of the 45 final codes are the expected code and 7 are one step above or below it (41 against 40 at ss and 868 MHz, for example). The search decides on the trial codes with the half leg off and the detector's residual, while the expected code is judged on the final settings, so the two can part by one step where the balance lies close to the edge between two settings. The codes at 868 MHz (31, 41 and 23 to 24 at tt, ss and ff) lie within one step of the transistor loops' 32, 41 and 24 (note "Final code against the best code by AC"). The whole bench took 70 s with three ngspice processes.

The kit's mismatch moves the model's parameters very little (spreads of 0.4 to 7 % on switches and resistor units and about 0.03 % on the MIM capacitors), so the draws shift the codes by at most one step. They check that a draw reaches the loop, not the trim range.

## Planted fault

tests/faults/cmp_level_swapped.patch clears the trial bit when cmp says Q is stronger. On a patched copy the closed loop gave 45 failures of 45, every search ending on code 63. It is the [[fault]] cmp_level_swapped, whose failing row is logic_bench.
