# Trim word held across temperature

The trim correction comes from capacitors on the integration nodes, and how much offset it cancels depends on the pair's integration, which follows temperature. The offset that it cancels comes mostly from threshold mismatch. A word found at one temperature therefore leaves a different offset at another, and the controller keeps its word until rst_n is pulsed.

## Runs at the input

`make trim-drift CORNER=C` runs comparator_trim with `--hold-from` at the process and supply of corner C: the trim search at one temperature with the inputs driven through 1 kOhm, the half-step unit switched in, the trimmed offset there, and then, with the word held, the offset at the other temperature. The bench checks from ngspice's own log that the search ran at the first temperature and the measurement at the second, and it divides both offsets by the input gain of the floating deck's network at each temperature, so every figure below is at the converter's input. Both directions ran at tt, slow_cold and fast_hot over the 20 mismatch samples of the offset rows and the nominal run, on the kept comparator (24u/0.45u pair, ia and ib held after the decision) and the trim units of bit 0's 3.02 fF shunt, as the two commands of the target on 2026-12-26 (`signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 20 -j 2 --at temp=85 -D hold=--hold-from=-20` and the same with the two temperatures swapped). signoff exits non-zero on each, because a held run prints no figure of comparator_trim's own rows.

| Corner | Direction | Runs completed | Trim words | Trimmed offset at the first temperature | Held offset at the second | Drift with the word held |
| --- | --- | --- | --- | --- | --- | --- |
| tt | trimmed at -20 C, measured at 85 C | 21 of 21 | 28 to 36 | 0.011 to 0.224 mV | 0.011 to 0.991 mV | -0.704 to +0.959 mV |
| tt | trimmed at 85 C, measured at -20 C | 21 of 21 | 27 to 35 | 0.011 to 0.288 mV | 0.011 to 0.842 mV | -0.639 to +0.533 mV |
| slow_cold | trimmed at -20 C, measured at 85 C | 21 of 21 | 28 to 36 | 0.011 to 0.284 mV | 0.011 to 1.148 mV | -0.674 to +1.117 mV |
| slow_cold | trimmed at 85 C, measured at -20 C | 21 of 21 | 28 to 35 | 0.011 to 0.284 mV | 0.011 to 0.790 mV | -0.695 to +0.506 mV |
| fast_hot | trimmed at -20 C, measured at 85 C | 21 of 21 | 27 to 36 | 0.011 to 0.227 mV | 0.011 to 1.048 mV | -0.821 to +0.930 mV |
| fast_hot | trimmed at 85 C, measured at -20 C | 21 of 21 | 27 to 35 | 0.011 to 0.292 mV | 0.011 to 0.789 mV | -0.756 to +0.670 mV |

Seventeen of the 126 runs were stopped by ngspice with "timestep too small" on the first solver setting and took their figures from the second or third. The held offset passed the specification's 0.977 mV in three runs over the whole 105 C: 0.991 mV (tt, sample 5, word 36), 1.048 mV (fast_hot, sample 9, word 30) and 1.148 mV (slow_cold, sample 5, word 36), each trimmed at -20 C and measured at 85 C. The gain of the floating network changed by less than 0.01 % between the two temperatures.

## Drift and the trim word

At the input a word step is 0.380 / 0.733 mV at 300 K, 0.317 / 0.742 mV at 253 K and 0.440 / 0.723 mV at 358 K (nominal runs of comparator_trim, note "Wire loads of the schematic blocks"), so it follows kT/q at 1.69 to 1.73 uV per kelvin. As before, only the threshold-mismatch part of the offset stays put while the correction moves, so the word alone does not bound the drift. Over the 126 runs every drift fits

    |drift| <= (|T - 31.5| + 3.62) x 1.73 uV/K x dT

with the extra 3.62 steps set by fast_hot sample 9 (word 30, +0.930 mV over 105 C). The rule below takes 4.

## Recalibration

A part's held offset is its trimmed residual plus its drift. The residual as a conversion sees it is the floating deck's, at the input, and the worst of the clean-clone CI over 20 samples at three corners was 0.617 mV (slow_cold). Devices are silent in the transient, so the residual of a noisy search is taken from the model bench of the same run, whose own search runs with the comparator's noise estimate and left at most 0.316 mV (fast_hot). With the larger of the two, 0.617 mV, and the fit above with 4 steps, a part stays within 0.977 mV while the die temperature has moved by less than

    dT = 0.360 mV / ((|T - 31.5| + 4) x 1.73 uV/K) = 208 C / (|T - 31.5| + 4)

since its last calibration.

| Trim word T | Interval |
| --- | --- |
| 31, 32 | 46 C, less than the operating range |
| 28, 35 | 27 C |
| 23, 40 | 16 C |
| 16, 47 | 10 C |
| 0, 63 | 5 C |

The trim word is not a port, so a user can apply only the interval that holds over the whole trim range, 5 C. Supply was not moved with the word held, and the drift was measured with the inputs driven rather than floating.

## Earlier runs, at the pins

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

### Drift and the trim word

The trim correction is (T - 31.5) times the trim step, and the step follows n kT/q, about 1.08 uV per kelvin per step at every corner (0.3265 mV at 300 K, 0.2725 mV at 253 K, 0.386 mV at 358 K). If the untrimmed offset stayed put, a part would drift by |T - 31.5| x 1.08 uV/K. It does not. Offset from current-factor mismatch of a pair in weak inversion also follows kT/q and moves with the correction, while offset from threshold mismatch stays put, so only the threshold part drifts, and the two parts can cancel at a word near 31.5. Sample 17 kept word 32 and drifted by 0.45 mV at fast_hot, while sample 16 kept word 28 and did not drift at all. The word alone therefore does not bound the drift. Over the 120 runs, every drift fits

    |drift| <= (|T - 31.5| + 3.5) x 1.08 uV/K x dT

with the extra 3.5 steps set by sample 17 at fast_hot. The rule below takes 4.

### Recalibration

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
