# Droop of the floating top nodes

The top nodes float from the sampling instant to the last decision, and at fast_hot the comparator's input pair leaks enough to shrink their difference by about 0.18 mV a cycle at 0.67 V apart. The loss is largest at mid-scale, where the nodes stay far apart longest, and it narrowed the codes at 511 and 512 in every part. The input pair is now 16u/0.3u with four fingers (w/l of 53) instead of 32u/0.4u with eight (w/l of 80). The droop fell to about 0.61 of its old value, not to the quarter that was aimed for.

## Before and after

Model bench at fast_hot on samples 1 to 5 of CI's draw, `signoff sim signoff/shale_split.toml model --corner fast_hot --samples 5 -j 1`, 2026-12-25 (before) and 2026-12-26 (after). The droop is the model's own block run, the loss of the difference in one cycle at about 0.68 V apart.

| Figure, 5 samples | 32u/0.4u pair | 16u/0.3u pair |
| --- | --- | --- |
| Droop in one cycle | 175.5 to 185.6 uV | 106.9 to 119.1 uV |
| Worst DNL | 0.570 LSB | 0.445 LSB |
| Worst INL | 0.615 LSB | 0.525 LSB |
| Worst SNDR | 58.49 dB | 58.73 dB |
| Comparator noise, an estimate from .noise | 0.126 to 0.130 mV | 0.131 to 0.134 mV |

## Cause

The droop deck of the model bench for fast_hot sample 1 was copied and run with ngspice on its own, with the comparator changed in the copy.

| Comparator in the copy | Droop at 0.7 V | at 0.04 V |
| --- | --- | --- |
| 32u/0.4u pair | 175.5 uV | 25.5 uV |
| 32u/0.4u, pair gates on a fixed 0.5 V instead of the top nodes | 29.2 uV | 0.15 uV |
| 32u/0.2u | 178.6 uV | 25.2 uV |
| 16u/0.4u | 107.4 uV | 13.0 uV |
| 16u/0.2u | 106.8 uV | 12.8 uV |
| 32u/0.4u, clock high for 100 ns instead of 828 ns | 120.2 uV | 12.2 uV |
| 16u/0.2u, clock high for 100 ns | 78.7 uV | 6.6 uV |

The pair's share goes with its width and not with its gate area, so it is tunnelling at the gate's edges (the overlaps of source and drain), not through the channel. A quarter of the gate area at the same width, 32u/0.2u, left the droop where it was. About a third of the pair's share comes in the evaluate phase after the decision, when the pair's drain on the low gate has risen to the tail node (0.52 V) and the other drain is still at ground. The rest comes in reset, with both drains at ground and the gates at 0.15 V and 0.85 V. The top switches and the rest of the circuit account for about 29 uV, a sixth of the old figure.

## What was not met

A quarter of the old droop is about 45 uV. With 29 uV outside the pair, the pair would have to leak about a tenth of what it did, so be about 3 um wide. At w/l of 53 that is a gate of 0.2 um^2, with a threshold mismatch far beyond the offset budget of 2 mV sigma, and a pair of that area with a longer channel leaves weak inversion. Within the comparator as it stands no size meets the aim. Cutting the reset-phase and evaluate-phase leakage needs a change of the comparator's timing or topology (for example a shorter evaluate phase once the decision is latched), or of the top switches, which were not changed here.

The 16u/0.2u pair of the same w/l as before gave the same droop, but its flicker noise made the comparator noise run refuse 2 of the 5 fast_hot samples ("noise power density not white between 3.4 MHz and 34 MHz", 10.3 % spread against 10 %) in `signoff sim signoff/shale_split.toml model --corner fast_hot --samples 5 -j 1`, 2026-12-25. The 0.3 um channel keeps the flicker corner lower and the mismatch smaller, and its trim step at fast_hot (0.395 mV) stayed as low as at 0.2 um (0.396 mV), while a 0.4 um channel raised it to 0.407 mV because the pair moves toward moderate inversion there (`signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0`, nominal devices, 2026-12-26).
