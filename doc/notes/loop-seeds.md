# Calibration at 868 MHz over mismatch seeds

The calibration loop trims the amplitude of I against Q, and the mismatch of the core, the detector and the sequencer's buffers moves both the balance point and the detector's decisions. loop_868 is therefore run at tt over five mismatch samples from fixed seeds, beside its plain run. The figures come from signoff's ngspice runs of the present design: iq_core extracted from its layout (capacitance only), every other block from its schematic.

## Runs

`make loop-seeds` runs `signoff sim signoff/mullion_iq.toml loop_868 --corner tt --samples 5 -j 3 --out build/loop-seeds`. Because loop_868 has no row with samples, signoff adds the five samples (seeds 1 to 5, from the kit's tt_mm models) to the one plain run that its rows ask for at tt, so the target makes six runs. tools/record_loop_seeds.py then reads each run's deck and logs and writes the table below. It fails when a run printed no figure, when fewer than five samples are found, or when the image rejection is under its row's 28 dB.

loop_868 holds the calibration alone. The AC reference core that gives the best code is in loop_868_ref (note "Final code against the best code by AC"), and under mismatch it draws its own sample rather than that of the calibrated core, so this note gives no best code.

## Results

<!-- loop seeds begin -->
Runs of loop_868 at tt, res nom, cap nom, 1.8 V, 27 C.

| Run | Image rejection (dB) | Final code | Mismatch after trim (dB) | Phase error after trim (deg) | Calibration time (us) |
|---|---|---|---|---|---|
| no mismatch | 46.3 | 32 | -0.055 | -0.423 | 1.86 |
| sample, seed 1 | 44.5 | 32 | -0.060 | -0.557 | 1.86 |
| sample, seed 2 | 45.3 | 32 | -0.055 | -0.508 | 1.86 |
| sample, seed 3 | 47.8 | 32 | -0.044 | -0.365 | 1.86 |
| sample, seed 4 | 48.0 | 32 | -0.045 | -0.347 | 1.86 |
| sample, seed 5 | 48.4 | 32 | -0.054 | -0.245 | 1.86 |
<!-- loop seeds end -->

The table was made by `make loop-seeds CROSSING_CORES=2`, beside the six runs of `make loop-codes` for most of its time. A run took 20 minutes with eight runs on the machine and 10 to 13 minutes with two, so the target took 53 minutes.

Every sample ends on code 32, as the run without mismatch does, and calibrates within 1.86 us. The image rejection spans 44.5 to 48.4 dB against 46.3 dB without mismatch. The amplitude mismatch after trim stays between -0.044 and -0.060 dB in every run, so the spread comes from the phase error after trim (-0.245 to -0.557 degrees), which the trim does not touch. The record of the first circuit (schematic core, first detector) ended on code 31 in every run with 44.8 to 48.8 dB. The best code by AC at 868 MHz and tt is 32 on the extracted core (note "Final code against the best code by AC") and was 31 on the schematic core.
