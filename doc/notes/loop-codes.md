# Final code against the best code by AC

The search ends on a code that the detector chose, one decision a bit. Whether that code is the best one is seen by sweeping the same core by AC over all 64 codes in the final state (half leg on) and taking the code whose amplitude mismatch is nearest 0 dB. The loop decks that CI runs (loop_433, loop_868) hold only the calibration. The decks loop_433_ref and loop_868_ref add a second iq_core on its own rail, trimmed by bench sources and swept by AC before the calibration transient, and print its best code (best_ac_code, best_ac_mismatch_db) and, after the transient, its AC mismatch at the loop's final code (final_ac_code, final_ac_mismatch_db).

## Why the reference core left the CI decks

Until now the reference core was part of loop_433 and loop_868. It is quiet during the transient, but its devices are still solved at every time step. `signoff sim signoff/mullion_iq.toml loop_868 --corner tt -j 1` took 38 min 14 s with it, and the same deck without it (a scratch copy, run at the same time on the same machine) 19 min 51 s, with the same figures to the printed digits: 46.283 dB, code 32, 1.8643 us, 5.4918 mW. The clean-clone run of `.ci/run` with the reference in both loops took 4626 s, against the aim of about 30 minutes; its per-run times were not kept, but one loop_868 run alone takes longer than the whole aim. The reference therefore moved into its own decks, which benches/records.toml lists for recorded runs only.

Under mismatch the reference core draws its own sample, not that of the calibrated core, so its best code is the best code of the loop's core only in runs without mismatch. The note "Calibration at 868 MHz over mismatch seeds" therefore gives no best code.

## Runs

`make loop-codes` runs loop_433_ref and loop_868_ref at tt, ss and ff, one signoff run each with `--samples 0`, and writes the table below with tools/record_loop_codes.py. The script reads each run's deck and logs, judges the image rejection, the calibration time and the power against their rows, and lists a final code that is one step from the best code by AC; a code two or more steps away, a missing run or a missing figure fails the target.

## Results

<!-- loop codes begin -->
| Bench | Corner | Models and conditions in the deck | Image rejection (dB) | Final code | Best code by AC | AC mismatch at the final code (dB) | AC mismatch at the best code (dB) | Mismatch after trim (dB) | Calibration time (us) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| loop_433_ref | tt | tt, res nom, cap nom, 1.8 V, 27 C | 36.9 | 10 | 10 | -0.118 | -0.118 | -0.087 | 1.86 | 5.50 |
| loop_433_ref | ss | ss, res high, cap high, 1.62 V, -40 C | 38.4 | 14 | 14 | 0.097 | 0.097 | 0.149 | 1.86 | 4.70 |
| loop_433_ref | ff | ff, res low, cap low, 1.98 V, 125 C | 35.8 | 6 | 6 | -0.037 | -0.037 | -0.012 | 1.86 | 6.33 |
| loop_868_ref | tt | tt, res nom, cap nom, 1.8 V, 27 C | 46.3 | 32 | 32 | -0.089 | -0.089 | -0.055 | 1.86 | 5.49 |
| loop_868_ref | ss | ss, res high, cap high, 1.62 V, -40 C | 50.4 | 41 | 41 | -0.028 | -0.028 | 0.026 | 1.86 | 4.68 |
| loop_868_ref | ff | ff, res low, cap low, 1.98 V, 125 C | 43.5 | 24 | 24 | -0.025 | -0.025 | 0.005 | 1.86 | 6.33 |

Every figure is within its limit, and every final code is the best code by AC or one step from it.
<!-- loop codes end -->

The table was made by `make loop-codes CROSSING_CORES=6`, while `make loop-seeds CROSSING_CORES=2` used two more cores. A run of loop_433_ref took 20 to 23 minutes and one of loop_868_ref 32 to 35 minutes.

At both frequencies and all three corners the loop ends on the best code by AC, so the AC mismatch at the final code is that of the best code, at most 0.118 dB from 0 dB. The calibration takes 1.86 us everywhere. The image rejection is least at ff and 433 MHz (35.8 dB), where the phase error after trim is the larger part (1.85 degrees, from loop_433_ref's phase_error_deg); the trim sets the amplitude, and the network's phase at the balance code is left as it falls.
