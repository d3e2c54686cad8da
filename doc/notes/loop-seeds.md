# Calibration at 868 MHz over mismatch seeds

The calibration loop trims the amplitude of I against Q, and the mismatch of the core, the detector and the sequencer's buffers moves both the balance point and the detector's decisions. loop_868 is therefore run at tt over five mismatch samples from fixed seeds, beside its plain run. Every figure here comes from the schematic (xschem leaf cells and SPICE upper levels with estimated wire loads) simulated by signoff in ngspice, not from an extracted layout.

## Runs

`make loop-seeds` runs `signoff sim signoff/mullion_iq.toml loop_868 --corner tt --samples 5 -j 3 --out build/loop-seeds`. Because loop_868 has no row with samples, signoff adds the five samples (seeds 1 to 5, from the kit's tt_mm models) to the one plain run that its rows ask for at tt, so the target makes six runs of about 15 minutes each, in two rounds on three cores. tools/record_loop_seeds.py then reads each run's deck and logs and writes the table below. It fails when a run printed no figure, when fewer than five samples are found, or when the image rejection is under its row's 28 dB.

The best code by AC comes from the reference core of the bench, which is a second iq_core instance. In a mismatch sample it gets draws of its own, so its best code is no longer exactly that of the calibrated core, and a difference between the two columns does not by itself show a fault of the search.

## Results

<!-- loop seeds begin -->
Not run yet.
<!-- loop seeds end -->
