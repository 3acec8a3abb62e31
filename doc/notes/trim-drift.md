# Trim word held across temperature

The trim correction comes from capacitors on the integration nodes, and how much offset it cancels depends on the pair's integration, which follows temperature. The offset that it cancels comes mostly from threshold mismatch. A word found at one temperature therefore leaves a different offset at another, and the controller keeps its word until rst_n is pulsed.

## Run

`make trim-drift CORNER=C` runs comparator_trim with `--hold-from` at the process and supply of corner C: the same trim search as the controller's at one temperature, then, with the word held, the offset search at the other. The bench checks from ngspice's own log that the search ran at the first temperature and the measurement at the second. Both directions ran at tt, slow_cold and fast_hot over the 20 mismatch samples of the offset rows, schematic transistors, with the comparator and trim array of the build at c02e24d (before any resize of the comparator's input pair). The runs were made on 2026-12-26 as the two commands of the target (`signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 20 --at temp=85 -D hold=--hold-from=-20`, and the same with the two temperatures swapped), with `-j 2` at fast_hot and `-j 1` at tt and slow_cold. signoff exits non-zero on each, because a held run prints no figure of comparator_trim's own rows.

| Corner | Direction | Samples completed | Trim words | Trimmed offset at the first temperature | Held offset at the second | Drift with the word held |
| --- | --- | --- | --- | --- | --- | --- |
| tt | trimmed at -20 C, measured at 85 C | 20 of 20 | 28 to 39 | 0.008 to 0.289 mV | 0.008 to 0.523 mV | -0.266 to +0.813 mV |
| tt | trimmed at 85 C, measured at -20 C | 20 of 20 | 27 to 37 | 0.023 to 0.445 mV | 0.023 to 0.836 mV | -0.609 to +0.266 mV |
| slow_cold | trimmed at -20 C, measured at 85 C | 20 of 20 | 28 to 40 | 0.023 to 0.258 mV | 0.023 to 0.852 mV | -0.266 to +0.938 mV |
| slow_cold | trimmed at 85 C, measured at -20 C | 20 of 20 | 28 to 37 | 0.023 to 0.398 mV | 0.023 to 0.914 mV | -0.594 to +0.266 mV |
| fast_hot | trimmed at -20 C, measured at 85 C | 20 of 20 | 27 to 39 | 0.008 to 0.273 mV | 0.008 to 0.586 mV | -0.281 to +0.781 mV |
| fast_hot | trimmed at 85 C, measured at -20 C | 20 of 20 | 27 to 37 | 0.008 to 0.383 mV | 0.008 to 0.773 mV | -0.594 to +0.281 mV |

Four runs were stopped by ngspice with "timestep too small" on the first solver setting and took their figures from the second (klu): tt trimmed at 85 C sample 19, slow_cold trimmed at -20 C samples 5 and 8, slow_cold trimmed at 85 C sample 4, and fast_hot trimmed at -20 C sample 4. The tt figures equal those of the 2026-12-25 run, in which tt sample 19 had stopped. Every held offset stayed within the 0.977 mV limit over the whole range of 105 C, the worst at 0.914 mV (slow_cold sample 4, word 37).

The figures above are at the comparator's pins, as the bench printed them then, and were taken without the seventh trim bit. The bench now divides the trimmed and held offsets by the input gain of the floating deck's network at each temperature (note "Trimmed offset with floating top nodes"), so a rerun prints them at the converter's input, about 1.35 times larger. `make trim-drift` has not been rerun with that change, and the runs still use the driven deck.

## Drift and the trim word

The trim correction is (T - 31.5) times the trim step, and the step follows n kT/q, about 1.08 uV per kelvin per step at every corner (0.3265 mV at 300 K, 0.2725 mV at 253 K, 0.386 mV at 358 K). If the untrimmed offset stayed put, a part would drift by |T - 31.5| x 1.08 uV/K. It does not. Offset from current-factor mismatch of a pair in weak inversion also follows kT/q and moves with the correction, while offset from threshold mismatch stays put, so only the threshold part drifts, and the two parts can cancel at a word near 31.5. Sample 17 kept word 32 and drifted by 0.45 mV at fast_hot, while sample 16 kept word 28 and did not drift at all. The word alone therefore does not bound the drift. Over the 120 runs, every drift fits

    |drift| <= (|T - 31.5| + 3.5) x 1.08 uV/K x dT

with the extra 3.5 steps set by sample 17 at fast_hot. The rule below takes 4.

## Recalibration

The held offset is the trimmed residual plus the drift. With the largest trimmed residual seen at any corner and temperature, 0.445 mV (tt, trimmed at 85 C), and the fit above with 4 steps, a part stays within 0.977 mV while the die temperature has moved by less than

    dT = 0.532 mV / ((|T - 31.5| + 4) x 1.088 uV/K) = 489 C / (|T - 31.5| + 4)

since its last calibration.

| Trim word T | Interval |
| --- | --- |
| 31, 32 | 109 C, the whole operating range |
| 28, 35 | 65 C |
| 23, 40 | 39 C |
| 16, 47 | 25 C |
| 0, 63 | 14 C |

Every run above is inside this rule, since its drift over 105 C is within the fit and the parts with 109 C of interval held 0.68 mV at most. An interval that holds over the whole trim range is 13 C. The 50 C rule given so far is met by all 20 samples at every corner (the worst trimmed residual plus 50/105 of the drift is 0.68 mV, tt sample 4 trimmed at -20 C), but not by a part whose word lies more than about 6 steps from 31.5, which the trim range is there to serve. The trim word is not a port of the converter, so a user can apply only the 13 C interval unless the word is read out. Supply changes were not run with the word held, and the fit rests on 20 samples a corner.
