# Crossings of the ranges

The locked corners move transistors and passives together. At ss the devices are slow and res and cap high at -40 C, and at ff the devices are fast and res and cap low at 125 C. The trim range and the phase budget of the core depend on how far the RC product and the switch Ron move apart, which is furthest where the ranges cross. We therefore run each block's shortest bench once more at three crossings, all at 1.62 V:

| Crossing | Transistors | Res and cap | Temperature |
|---|---|---|---|
| ff_hot | ff | low | 125 C |
| ss_low_rc_hot | ss | low | 125 C |
| ff_high_rc_cold | ff | high | -40 C |

The table of results comes from the present design: the detector, stability and loop benches simulate the schematic of the leaf cells, and core_1g, core_ac and the loop simulate iq_core extracted from its layout (capacitance only), since iq_core is listed with its layout. The sections after the results keep earlier runs on the schematic core, and each says so. Every core_1g figure in this note was made while core_1g loaded the core with four equal taps in place of the detector (now benches/core_1g.sp). `make crossings` now runs core_1g with the detector after done as its load (benches/core_1g_top.sp), which gives 0.3 to 0.4° more at the locked corners (design review row 24).

## Runs

`make crossings` runs core_1g, core_ac, stability, detector (no mismatch) and loop_433_ref (the loop at 433 MHz beside an AC reference core, from benches/records.toml) once at each crossing, three runs at a time, and then writes the results below with tools/record_crossings.py. The first crossing is the locked ff corner at low supply. The other two pair transistors and passives in a way that no locked corner does, so benches/crossings.toml includes benches/records.toml (which includes signoff/mullion_iq.toml) and adds the corners ss_low_rc and ff_high_rc. It is kept out of signoff/ because CI runs every configuration there in full. Each run is made with `--samples 0 --at temp=T --at vdd=1.62`, which leaves out the detector's mismatch row and folds the temperatures of the swing row into the one run.

Every run has its own folder under build/crossings/, so one bench can be run again alone (`make crossings CROSSING_BENCHES=detector`) and the note is then written from the newest folder of each bench. The script reads the transistor, res and cap corners, the supply and the temperature from each run's deck, checks that ngspice analysed at that temperature, and judges each figure against its row of the specification. A bench that was not run or printed no figure is listed below the table, and the target then fails.

The balance code must lie between 1 and 62, so that the search has a code on either side of balance. At 1.0 GHz it is the balance_code that core_1g prints. At 0.40 GHz it is interpolated linearly between the two codes whose core_ac balance frequencies enclose 400 MHz.

## Results

<!-- crossings begin -->
| Crossing | Models and conditions in the decks |
|---|---|
| ff_hot | ff, res low, cap low, 1.62 V, 125 C |
| ss_low_rc_hot | ss, res low, cap low, 1.62 V, 125 C |
| ff_high_rc_cold | ff, res high, cap high, 1.62 V, -40 C |

| Bench | Figure | Limit | ff_hot | ss_low_rc_hot | ff_high_rc_cold |
|---|---|---|---|---|---|
| core_1g | phase error at 1.0 GHz (deg) | ≤ 2 | 0.077 | 0.093 | 0.329 |
| core_1g | least swing at 1.0 GHz (mV) | ≥ 250 | 291 | 274 | 320 |
| core_1g | balance code at 1.0 GHz | 1 to 62 | 29.93 | 27.86 | 52.55 |
| core_ac | balance code at 0.40 GHz | 1 to 62 | 4.71 | 3.70 | 13.79 |
| core_ac | worst quadrature error by AC, 64 codes (deg) |  | 2.68 | 2.87 | 2.36 |
| stability | integrator phase margin (deg) | ≥ 60 | 76.2 | 77.5 | 109.5 |
| detector | sign right in all three decisions | ≥ 1 | 1 | 1 | 1 |
| detector | difference, Q 0.2 dB stronger, first decision (mV) |  | 13.26 | 13.48 | 21.74 |
| detector | difference, I 0.2 dB stronger, later decision (mV) |  | -14.88 | -14.33 | -22.51 |
| detector | difference, Q 0.2 dB stronger, later decision (mV) |  | 15.26 | 15.01 | 24.53 |
| detector | equal-input residual (mV) |  | -0.53 | 1.77 | -0.36 |
| loop_433_ref | image rejection at 433 MHz (dB) | ≥ 28 | 36.6 | 37.7 | 37.1 |
| loop_433_ref | calibration time (us) | ≤ 3 | 1.86 | 1.86 | 1.86 |
| loop_433_ref | final code |  | 6 | 5 | 16 |
| loop_433_ref | best code by AC |  | 6 | 5 | 16 |

Every figure is within its limit.
<!-- crossings end -->

The table above was made by `make crossings CROSSING_CORES=3` on the present tree, with the cores shared with two runs of loop_868. It took 38 minutes. The loop at 433 MHz was then run under the bench name loop_433, whose deck held the AC reference core before it moved into the deck of loop_433_ref; its folders were renamed to loop_433_ref, and `python3 tools/record_crossings.py build/crossings doc/notes/crossings.md --crossings ff_hot ss_low_rc_hot ff_high_rc_cold --benches core_1g core_ac stability detector loop_433_ref` wrote the table. The circuit and the calibration are those of loop_433_ref; the one line that deck adds since, the AC mismatch at the final code, is not in these runs.

Every figure is inside its limit. At every crossing the loop at 433 MHz ends on the best code by AC, with 36.6 to 37.7 dB of image rejection, within 1.86 us. The phase margin at ff_hot is the closest to its row, at 76.2 against 60 degrees. The detector decides right at all three crossings, with at least 13.3 mV in the right direction and an equal-input residual of 1.8 mV at most; the first detector left only 2.8 to 3.6 mV there. On the extracted core the least swing at 1.0 GHz is 274 mV (ss_low_rc_hot), against 377 mV on the schematic core with its wire estimates, and the worst quadrature error by AC over the 64 codes, each at its own balance frequency (no row), rises from 0.44 to 0.73 degrees on the schematic core to 2.36 to 2.87 degrees. The loop's phase error after trim at 433 MHz is 1.4 to 1.7 degrees at the crossings (loop_433_ref's phase_error_deg), and the image rejection above holds it.

## Balance codes

The design review (row 6) asks for room in the trim range at both band edges. These balance codes come from the schematic core with its wire estimates, before the core was drawn; on the extracted core the crossings give 27.86 to 52.55 at 1.0 GHz and 3.70 to 13.79 at 0.40 GHz (table above). On the schematic core the crossings lie inside the codes of the locked corners:

| Condition | At 1.0 GHz (core_1g) | At 0.40 GHz (core_ac) |
|---|---|---|
| ff, res and cap low, 1.62 V, 125 C (ff_hot) | 28.64 | 4.24 |
| ss, res and cap low, 1.62 V, 125 C (ss_low_rc_hot) | 26.62 | 3.29 |
| ff, res and cap high, 1.62 V, -40 C (ff_high_rc_cold) | 50.82 | 13.26 |
| ss, res and cap high, 1.62 V, 125 C | 53.45 | |
| ff, res and cap low, 1.98 V, -40 C | | 2.88 |

The last two rows are the extremes of the review. The ss row at 125 C comes from the run of the next section. The ff row at -40 C was made by `signoff sim signoff/mullion_iq.toml core_ac --corner ff --at temp=-40 -j 1 --out build/finding6_cold`, where code 2 balances at 375.9 MHz and code 3 at 403.2 MHz, and the code at 0.40 GHz was read with the same interpolation. The highest code at 1.0 GHz is then 53.45 and the lowest at 0.40 GHz is 2.88, both inside 1 to 62.

## Phase error at 125 C and 1.62 V

The design review (row 7) expected the switch Ron to raise the phase error most at hot and low supply. `signoff sim signoff/mullion_iq.toml core_1g --corner ff,ss --samples 0 --at temp=125 --at vdd=1.62 -j 2 --out build/finding7` gives:

| Corner at 1.62 V, 125 C | Phase error (deg) | Least swing (mV) | Best code | Balance code |
|---|---|---|---|---|
| ff, res and cap low | 0.156 | 397.8 | 29 | 28.64 |
| ss, res and cap high | 0.334 | 390.0 | 53 | 53.45 |

Both are far inside the 2.0 degree row. The ff figure is the one of the crossing ff_hot, and the layout term is still to come.

## Phase at 868 MHz

core_1g takes the LO frequency as the parameter flo, 1.0 GHz unless set. It sets the LO sources, the AC sweep of the codes and the sine fit, whose post script reads it as SIGNOFF_FLO. The sine fit needs 20 periods in the 30 ns window, so the bench serves down to about 670 MHz. At 1.0 GHz every figure is unchanged.

`signoff sim signoff/mullion_iq.toml core_1g --corner tt --samples 0 --at flo=868e6 --at temp=27 --at vdd=1.8 -j 1 --out build/finding8` gives at tt and 868 MHz:

| Figure | Value |
|---|---|
| Best code by AC | 31 |
| Balance code | 30.54 |
| Phase error | 0.117 deg |
| Amplitude mismatch at the best code | -0.088 dB |
| Image rejection at the best code | 45.7 dB |
| Least swing | 410.5 mV |

The best code matches the final code of loop_868 at tt (31). The phase error is well inside the 0.7 degrees that 40 dB needs at 868 MHz (design review, row 8). It is higher than at 1.0 GHz (0.032 degrees at code 37) because the quadrature at balance moves with the code. The AC run of all codes at tt (`signoff sim signoff/mullion_iq.toml core_ac --corner tt`) balances code 31 at 877 MHz with 89.88 degrees and code 37 at 1.000 GHz with 89.98 degrees.

## Mismatch of the core at tt

The untrimmed phase error of the core comes from the mismatch between its I and Q branches. The project row phase_error_1g_mismatch holds core_1g's phase error at 1.0 GHz to 2.0 degrees over mismatch samples at tt from fixed seeds. It first ran 40 samples on the schematic core, with the results below. On the extracted core a sample takes several times longer, so the row now runs 16 seeds (1 to 16) to stay near five minutes of CI. In `signoff run` such a row gets runs of its own, drawn from the kit's tt_mm models, and shares none with the rows of core_1g that have no samples. core_1g therefore runs once per sample, and at tt, ss, ff and the two swing points without mismatch. `signoff sim signoff/mullion_iq.toml core_1g --corner tt` now runs the samples too, and `--samples 0` leaves them out.

`signoff sim signoff/mullion_iq.toml core_1g --corner tt -j 3` gave over the 40 samples:

| Figure | Without mismatch | Least | Greatest | Mean |
|---|---|---|---|---|
| Phase error (deg) | 0.032 | 0.004 | 0.293 (seed 32) | 0.093 |
| Balance code | 37.01 | 36.84 | 37.15 | |
| Least swing (mV) | 404.9 | 397.9 | 409.2 | |
| Core power (mW) | 4.12 | 3.44 | 5.11 | 4.09 |

The standard deviation of the phase error magnitude is 0.084 degrees, so the row holds with a wide margin on the schematic.

The transient takes nearly all of a core_1g run. The deck now uses KLU, which brought one run from 41 s to 25 s alone on this machine, and every figure that core_1g and its post script print was identical to the last digit at tt, ss, ff and both swing points (the waveforms differ by at most 1e-11 V). The saved vectors were already only the four outputs and two supply currents. A mismatch sample used 34 s of CPU on average, so the 40 samples take about 3 minutes on 8 cores.
