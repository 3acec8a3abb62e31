# Droop of the floating top nodes

The top nodes float from the sampling instant to the last decision, and at fast_hot the comparator's input pair leaks enough to shrink their difference by more than 0.1 mV a cycle at 0.7 V apart. The leak is tunnelling at the gate edges of the pair, nearly ohmic and in proportion to the pair's width. The comparator now holds its integration nodes at ground from the decision to the clock's fall, and its input pair is 12u/0.9u at half the tail current. Over the 20 samples of the project's row at fast_hot the loss is 73.7 to 109.5 uV a cycle, against 155.0 to 198.6 uV before both changes, and the row's 45 uV is not met. Three attempts are recorded below, each with the model bench at fast_hot.

## First attempt: a narrower pair

The input pair became 24u/0.45u with six fingers instead of 32u/0.4u with eight, at a w/l of 53 instead of 80, which still keeps it in weak inversion. The droop fell to about 0.8 of its old value, not to the quarter that was aimed for.

Model bench at fast_hot on samples 1 to 5 of CI's draw, `signoff sim signoff/shale_split.toml model --corner fast_hot --samples 5 -j 1`, 2026-12-25 (32u/0.4u) and 2026-12-26 (the others). The droop is the model's own block run, the loss of the difference in one cycle at about 0.68 V apart.

| Figure, 5 samples | 32u/0.4u pair | 16u/0.3u pair (not kept) | 24u/0.45u pair |
| --- | --- | --- | --- |
| Droop in one cycle | 175.5 to 185.6 uV | 106.9 to 119.1 uV | 140.6 to 151.4 uV |
| Worst DNL | 0.570 LSB | 0.445 LSB | 0.528 LSB |
| Worst INL | 0.615 LSB | 0.525 LSB | 0.566 LSB |
| Worst SNDR | 58.49 dB | 58.73 dB | 58.63 dB |
| Comparator noise, an estimate from .noise | 0.126 to 0.130 mV | 0.131 to 0.134 mV | 0.126 to 0.129 mV |

### Cause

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

### Choice

The second attempt is kept, and the third is not. With the 12u/0.9u pair the comparator decided in about 250 ns at slow_cold, and there ngspice's steps of up to 10 ns corrupted its decisions during the integration. On nominal devices at slow_cold the floating offset read +0.023, +0.227 and +0.305 mV at trim words 30, 31 and 32 with the bench's own `tran 10n 1`, where a word moves it by about 0.43 mV at the input, and -0.648, -0.227 and +0.211 mV with a 1 ns step ceiling (copies of comparator_trim's floating deck with the word forced and the half-step unit off, run with ngspice on 2026-12-26). The 24u/0.45u pair gave -0.570, -0.195 and +0.195 mV with the bench's own steps. Stops of 1 ns from the latch's firing on did not mend it, so the error arises during the integration (note "Comparator decisions in ngspice"). A 1 ns ceiling on the comparator's benches costs about twice their processor time, which CI can't carry within its 200 core-minutes, so the pair that the benches resolve at 10 ns stays until they resolve slow decisions more cheaply. The hold of the second attempt also changed from 0.5/0.13 um switches to 0.3/1 um, because the fast pull-down kicked the inputs through the pair's overlap and stopped ngspice at the inputs on the first solver setting at slow_cold and fast_hot.

The comparator is therefore the 24u/0.45u pair with its 4u tail, ia and ib held at ground after the decision, and the inner routes of the third attempt on ia and ib. On nominal devices its droop is 131.7 uV a cycle at fast_hot and its decisions take 58 ns at tt, 120 ns at slow_cold and 32 ns at fast_hot (`signoff sim signoff/shale_split.toml model --corner fast_hot --samples 0` and `signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0`, 2026-12-26). In the clean-clone CI of this comparator (`bash .ci/run`, 2026-12-26) the row read 123.1 to 187.1 uV over the 20 samples at fast_hot, the worst on sample 3, against 115.9 to 152.5 uV for the second attempt with its 0.5/0.13 um hold switches and without the inner routes, and 73.7 to 109.5 uV for the third attempt. The row stays open. The next cut is a unit capacitor of twice the area, which divides every share of the loss by the top-node capacitance.
