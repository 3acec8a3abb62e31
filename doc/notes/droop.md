# Droop of the floating top nodes

The top nodes float from the sampling instant to the last decision, and at fast_hot the comparator's input pair leaks enough to shrink their difference by about 0.18 mV a cycle at 0.67 V apart. The loss is largest at mid-scale, where the nodes stay far apart longest, and it narrowed the codes at 511 and 512 in every part. The input pair is now 24u/0.45u with six fingers instead of 32u/0.4u with eight, at a w/l of 53 instead of 80, which still keeps it in weak inversion. The droop fell to about 0.8 of its old value (141 to 151 uV against 176 to 186 uV on five samples), not to the quarter that was aimed for.

## Before and after

Model bench at fast_hot on samples 1 to 5 of CI's draw, `signoff sim signoff/shale_split.toml model --corner fast_hot --samples 5 -j 1`, 2026-12-25 (32u/0.4u) and 2026-12-26 (the others). The droop is the model's own block run, the loss of the difference in one cycle at about 0.68 V apart.

| Figure, 5 samples | 32u/0.4u pair | 16u/0.3u pair (not kept) | 24u/0.45u pair |
| --- | --- | --- | --- |
| Droop in one cycle | 175.5 to 185.6 uV | 106.9 to 119.1 uV | 140.6 to 151.4 uV |
| Worst DNL | 0.570 LSB | 0.445 LSB | 0.528 LSB |
| Worst INL | 0.615 LSB | 0.525 LSB | 0.566 LSB |
| Worst SNDR | 58.49 dB | 58.73 dB | 58.63 dB |
| Comparator noise, an estimate from .noise | 0.126 to 0.130 mV | 0.131 to 0.134 mV | 0.126 to 0.129 mV |

## Cause

The droop deck of the model bench for fast_hot sample 1 was copied and run with ngspice on its own, with the comparator changed in the copy (2026-12-25 and 2026-12-26).

| Comparator in the copy | Droop at 0.7 V | at 0.04 V |
| --- | --- | --- |
| 32u/0.4u pair | 175.5 uV | 25.5 uV |
| 32u/0.4u, pair gates on a fixed 0.5 V instead of the top nodes | 29.2 uV | 0.15 uV |
| 32u/0.2u | 178.6 uV | 25.2 uV |
| 24u/0.45u | 140.6 uV | 19.1 uV |
| 16u/0.4u | 107.4 uV | 13.0 uV |
| 16u/0.2u | 106.8 uV | 12.8 uV |
| 32u/0.4u, clock high for 100 ns instead of 828 ns | 120.2 uV | 12.2 uV |
| 16u/0.2u, clock high for 100 ns | 78.7 uV | 6.6 uV |

The pair's share goes with its width and not with its gate area, so it is tunnelling at the gate's edges (the overlaps of source and drain), not through the channel. A quarter of the gate area at the same width, 32u/0.2u, left the droop where it was. About a third of the pair's share comes in the evaluate phase after the decision, when the pair's drain on the low gate has risen to the tail node (0.52 V) and the other drain is still at ground. The rest comes in reset, with both drains at ground and the gates at 0.15 V and 0.85 V. The top switches and the rest of the circuit account for about 29 uV, a sixth of the old figure.

## Choice of the pair

The width sets the droop, and the gate area sets the offset and the flicker noise. The width/length ratio sets the inversion level, and with it how the trim step spreads from slow_cold to fast_hot. Nominal devices, `signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0`, with the trim shunts of bit 0 at 4.23 fF for the first four rows and 3.99 fF for the last, 2026-12-26.

| Pair | Step at fast_hot | Range at slow_cold | Step spread | Noise run of the model bench |
| --- | --- | --- | --- | --- |
| 16u/0.2u | 0.396 mV | 8.80 mV | 1.417 | refused 2 of 5 fast_hot samples (10.3 % spread against 10 %) |
| 16u/0.3u | 0.395 mV | 8.73 mV | 1.425 | refused 3 of 3 slow_cold samples (16.7 % spread) |
| 16u/0.4u | 0.407 mV | 8.79 mV | 1.46 | not run |
| 16u/0.7u | 0.435 mV | 9.15 mV | 1.50 | not run |
| 24u/0.45u | 0.392 mV | 8.75 mV | 1.41 | completed 2 of 2 slow_cold samples |

The noise run reads the comparator's white noise density over the decade below the integration's corner, and refuses a density that changes by more than 10 % there. A smaller gate raises the flicker noise, which bends that density most at slow_cold, where the decade is lowest (0.8 MHz to 8 MHz). A longer channel at 16 um moves the pair toward moderate inversion, so the step at fast_hot grows faster than kT/q and the range at slow_cold shrinks for the same step limit. The 24u/0.45u pair keeps w/l at 53 and has 0.84 of the old gate area, so its threshold mismatch is about 0.7 mV sigma, a little above the old 0.6 mV.

Model runs: `signoff sim signoff/shale_split.toml model --corner fast_hot --samples 5 -j 1` (16u/0.2u, 2026-12-25), `--corner slow_cold --samples 3 -j 1` (16u/0.3u) and `--corner slow_cold --samples 2 -j 1` (24u/0.45u), 2026-12-26.

## What was not met

A quarter of the old droop is about 45 uV. With 29 uV outside the pair, the pair would have to leak about a tenth of what it did, so be about 3 um wide. At w/l of 53 that is a gate of 0.2 um^2, with a threshold mismatch far beyond the offset budget of 2 mV sigma and a flicker noise far above what the noise run accepts, and a pair of that width with a longer channel leaves weak inversion. Within the comparator as it stands no size meets the aim. Cutting the reset-phase and evaluate-phase leakage needs a change of the comparator's timing or topology (for example a shorter evaluate phase once the decision is latched), or of the top switches, which were not changed here.

## With top_short and the route loads

top_short (note "Top nodes after a full-scale step") joins the two top nodes while they track and leaks between them while they float, and the model's loaded array now carries it and the top level's route loads on the top nodes. In the model bench of the clean-clone CI (`bash .ci/run`, 2026-12-26, the row droop over 20 samples at fast_hot) the droop was 155.0 to 198.6 uV a cycle, with the worst DNL 0.542 LSB, INL 0.596 LSB and SNDR 58.61 dB at fast_hot. top_short thus gave back part of what the narrower pair won. The row droop of the project's own holds the figure to 45 uV a cycle at fast_hot and is open in signoff/pending.

