# Amplitude mismatch after trim over model draws

The stretch row asks that the amplitude mismatch after trim stays within 0.5 dB in 99 % of 200 mismatch draws of the model at 1.62 V across the band. The bench yield (`python3 benches/yield.py`) runs at ss, the row's corner, and everything in it is the Verilog-A model (note "Verilog-A model of the core and detector") except the runs that give its parameters and spreads, which are transistor runs of the schematic blocks.

## Run

- The model is fitted at ss from the block benches, as the model bench does, with the extracted core's wiring added.
- The parts' deck of the network is run again with the kit's mismatch on, at seeds 1 to 16. The relative spread of every drawn parameter (resistor units and switch of each leg, base legs, bias resistors and the six capacitors, I and Q and both sides apart) is its standard deviation over these 16 runs.
- Each of the 200 draws (seeds 1 to 200 of numpy's generator) is run by AC over all 64 codes, half leg off and on, at 0.40, 0.55, 0.70, 0.736, 0.868 and 1.00 GHz. The mixer gates and the detector taps are 150 fF and 25 fF capacitors in these decks.
- At 0.40, 0.55, 0.70, 0.868 and 1.00 GHz the sequencer's search is replayed on the model detector's decision in steady state, d = det_gain (Aq² − Ai²) + det_residual with cmp when d < 0, from the AC amplitudes at the outputs. The trials have the half leg off and the final setting has it on, as in rtl/sequencer.sv.
- A draw passes when Q over I at its final setting is within 0.5 dB at every one of those frequencies.

`make yield` runs `signoff sim signoff/mullion_iq.toml yield --corner ss --out build/model-yield`, model/record_yield.py writes the result below from the run's log, and the spreads are copied to model/spreads_ss.spice for the benches that draw the model. The bench runs three ngspice processes at a time and took 56 to 76 s in our runs, or 130 to 160 s of processor time, so it also stands in signoff/mullion_iq.toml and CI runs it at ss.

## Result

<!-- trim yield begin -->
Run of `make yield` at ss (signoff's folder build/model-yield), 76 s for the bench.

| Figure | Value |
|---|---|
| Draws | 200 |
| Draws with mismatch after trim at most 0.5 dB at every frequency | 100.0 % |
| Worst mismatch after trim | 0.086 dB (draw 140, 400 MHz) |

Model fitted at ss, 1.62 V: detector gain 5.634 V/V^2, residual -0.320 mV.

| Drawn parameters | Spread over 16 seeds (sigma, % of nominal) |
|---|---|
| resistor units of the I and Q legs | 0.308 to 1.980 |
| switches of the I and Q legs | 3.082 to 7.441 |
| base legs | 0.635 to 0.791 |
| I and Q capacitors (C3 to C6) | 0.026 to 0.033 |
| input capacitors (C1, C2) | 0.016 to 0.022 |
<!-- trim yield end -->

The kit's mismatch of the MIM capacitors is small (a few hundredths of a percent), so the draws move the balance point mostly through the resistor units and switches. Their spread moves the balance by well under one LSB, so every draw lands near the rounding of the run without mismatch, and the worst mismatch after trim is set by where the balance codes of ss fall between two settings. This bench says nothing of the rounding at other corners, which the rounding row and the loop benches test.
