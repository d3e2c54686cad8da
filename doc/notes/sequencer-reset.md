# Reset test of the sequencer

The logic bench (benches/logic.py) builds rtl/sequencer.sv with benches/sequencer_reset_tb.sv in Icarus (`iverilog -g2012`) and reports the number of unknown output samples as unknown_outputs. Every output (trim, half, sel, pair, cf, rst, hold, smp, strobe, pd and done) is sampled 1 ns after each rising and falling clock edge, from the first clock edge on, and each sample that holds x or z counts once.

A model of the detector drives cmp. Its comparator latches on strobe and gives 1 when the code is above a balance point of 20.3. The latch has no reset, so cmp is x at power-up and again from each assertion of rst_n until the next strobe.

rst_n is x at power-up and is asserted in three places:

| Case | rst_n low | Then |
|---|---|---|
| power-up | 10 ns, before the first rising edge at 25 ns | released between edges, full search |
| during a search | 11 ns after the 15th edge of a search, in its third decision | released after two clocks, full search |
| at done | 2 ns after done rises | released after two clocks, full search |

Each search must end with done, or the bench fails, since a reset at done would then not have been tested. On the present RTL all three searches end on edge 38 with code 20, and 3223 samples hold no unknown.

## Result

`signoff sim signoff/mullion_iq.toml logic --corner tt --out build/logic-reset` printed unknown_outputs = 0 (row logic_reset met). The reset test took about 1 s of that run, which was made before the closed loop around the model joined the same bench (note "Sequencer around the model").

The tests in tests/test_logic.py apply a deliberate test bug to a copy of the RTL, with no reset value on the falling-edge flag reset_late, and the bench then counts unknown samples (22 in our run). Without a reset on the synchroniser's flops the count stays 0, because the first rising edge loads them while rst_n is low and sampling starts there.
