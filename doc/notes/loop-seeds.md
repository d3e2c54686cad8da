# Calibration at 868 MHz over mismatch seeds

The calibration loop trims the amplitude of I against Q, and the mismatch of the core, the detector and the sequencer's buffers moves both the balance point and the detector's decisions. loop_868 is therefore run at tt over five mismatch samples from fixed seeds, beside its plain run. Every figure here comes from the schematic (xschem leaf cells and SPICE upper levels with estimated wire loads) simulated by signoff in ngspice, not from an extracted layout, and from the design as it was before the current memory (see the end of this note).

## Runs

`make loop-seeds` runs `signoff sim signoff/mullion_iq.toml loop_868 --corner tt --samples 5 -j 3 --out build/loop-seeds`. Because loop_868 has no row with samples, signoff adds the five samples (seeds 1 to 5, from the kit's tt_mm models) to the one plain run that its rows ask for at tt, so the target makes six runs of 15 to 18 minutes each, in two rounds on three cores. tools/record_loop_seeds.py then reads each run's deck and logs and writes the table below. It fails when a run printed no figure, when fewer than five samples are found, or when the image rejection is under its row's 28 dB.

The best code by AC comes from the reference core of the bench, which is a second iq_core instance. In a mismatch sample it gets draws of its own, so its best code is no longer exactly that of the calibrated core, and a difference between the two columns does not by itself show a fault of the search.

## Results

<!-- loop seeds begin -->
Runs of loop_868 at tt, res nom, cap nom, 1.8 V, 27 C.

| Run | Image rejection (dB) | Final code | Best code by AC | Mismatch after trim (dB) | Phase error after trim (deg) | Calibration time (us) |
|---|---|---|---|---|---|---|
| no mismatch | 48.0 | 31 | 31 | -0.064 | 0.178 | 1.86 |
| sample, seed 1 | 48.0 | 31 | 30 | -0.066 | 0.124 | 1.86 |
| sample, seed 2 | 44.8 | 31 | 31 | -0.087 | 0.324 | 1.86 |
| sample, seed 3 | 47.7 | 31 | 31 | -0.071 | 0.045 | 1.86 |
| sample, seed 4 | 48.2 | 31 | 30 | -0.061 | 0.197 | 1.86 |
| sample, seed 5 | 48.8 | 31 | 31 | -0.061 | 0.104 | 1.86 |
<!-- loop seeds end -->

The table was made by `make loop-seeds CROSSING_CORES=2`, which took an hour. It was made with the first detector (replica and fixed Iref, Cf of 2 pF) and the schematic core with estimated wire loads, before the current memory and the drawn core, and it has not been made again since.

Every sample ends on code 31, as the run without mismatch does, and calibrates within 1.86 us. The image rejection spans 44.8 to 48.8 dB. The amplitude mismatch after trim stays between -0.061 and -0.087 dB in every run, so the spread comes from the phase error after trim (0.045 to 0.324 degrees), which the trim does not touch. The reference core's best code is 30 in seeds 1 and 4, from its own draws.
