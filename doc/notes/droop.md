# Droop of the floating top nodes

The top nodes float from the sampling instant to the last decision, and at fast_hot the comparator's input pair leaks enough to shrink their difference by more than 0.1 mV a cycle at 0.7 V apart. The leak is tunnelling at the gate edges of the pair, nearly ohmic and in proportion to the pair's width. The comparator now holds its integration nodes at ground from the decision to the clock's fall, with its 24u/0.45u input pair. Over the 20 samples of the project's row at fast_hot the loss is 123.1 to 187.1 uV a cycle in the clean-clone CI, against 155.0 to 198.6 uV before, and the row's 45 uV is not met. A 12u/0.9u pair at half the tail current lost 73.7 to 109.5 uV but was not kept (Choice, below). Three attempts are recorded below, each with the model bench at fast_hot.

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

### Choice of the pair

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

### What the first attempt left

A quarter of the old droop is about 45 uV. With 29 uV outside the pair, the pair would have to leak about a tenth of what it did, so be about 3 um wide. At w/l of 53 that is a gate of 0.2 um^2, with a threshold mismatch far beyond the offset budget of 2 mV sigma and a flicker noise far above what the noise run accepts, and a pair of that width with a longer channel leaves weak inversion. Within the comparator as it stands no size meets the aim. Cutting the reset-phase and evaluate-phase leakage needs a change of the comparator's timing or topology (for example a shorter evaluate phase once the decision is latched), or of the top switches, which were not changed here.

### With top_short and the route loads

top_short (note "Top nodes after a full-scale step") joins the two top nodes while they track and leaks between them while they float, and the model's loaded array now carries it and the top level's route loads on the top nodes. In the model bench of the clean-clone CI (`bash .ci/run`, 2026-12-26, the row droop over 20 samples at fast_hot) the droop was 155.0 to 198.6 uV a cycle, with the worst DNL 0.542 LSB, INL 0.596 LSB and SNDR 58.61 dB at fast_hot. top_short thus gave back part of what the narrower pair won. The row droop of the project's own holds the figure to 45 uV a cycle at fast_hot and is open in signoff/pending.


## Second attempt: integration nodes held after the decision

About a third of the pair's share came after the decision, while the drain on the low gate sat near the tail node and the gate-to-drain voltage of both devices was at its largest. The tail already turned off once the latch had resolved, and ia and ib then stayed short of vdd until the clock fell. The decision (ready low) now turns on an NMOS on each of ia and ib, which holds them at ground until the clock's fall, when the reset switches take over.

The held nodes turn off the latch's input devices, so the low latch node would lose its pull-down and the detector's armed node its sense devices. Two holds keep both for the rest of the high phase. The latch sources sa and sb are grounded through the decision and the clock in series, so the latch becomes a static pair of inverters, and armed is kept low through trip and the clock in series. The clock device of each opens at the fall, before the precharge starts, so no current flows from the precharge devices. Neither adds static current. On the converter's clock (five cycles with inputs of ±0.15, ±0.02 and ±2 mV), each set line rose and fell once a cycle, the output held its decision to the end of the high phase and the supply current late in the high phase was 33.9 nA at fast_hot against 32.4 nA before, all of it leakage (scratch decks on comparator_trim's header and netlist at fast_hot, 2026-12-26).

Row droop, `signoff sim signoff/shale_split.toml model --corner fast_hot --samples 20 -j 2`, 2026-12-26, against the clean-clone CI of the same 20 samples (`bash .ci/run`, 2026-12-26, commit 40e5f83).

| Figure at fast_hot | Before (CI) | Integration nodes held |
| --- | --- | --- |
| Droop in one cycle, 20 samples | 155.0 to 198.6 uV | 115.9 to 152.5 uV |
| Droop in one cycle, nominal devices | 176 uV | 131.7 uV |
| Worst DNL | 0.542 LSB | 0.473 LSB |
| Worst INL | 0.596 LSB | 0.630 LSB |
| Worst SNDR | 58.61 dB | 58.37 dB |

The nominal figure before comes from `signoff sim signoff/shale_split.toml model --corner fast_hot --samples 0`, 2026-12-26. The hold cut the droop by about a quarter, a little more than the fifth that a comparator alone on 1 pF had shown (design review R5-3). The rest comes in the reset phase and outside the pair.

## Third attempt: a pair of half the width

The pair's leakage goes with its width, and its threshold mismatch and flicker noise with its gate area. In this attempt the pair was 12u/0.9u with four fingers each, half the width of 24u/0.45u at the same gate area, and the tail is 0.5u/8u instead of 0.5u/4u, so the current density in the pair stays about the same. Decisions take about twice as long, because half the current charges the same integration nodes.

Until the comparator is drawn, the estimated loads of ia and ib include its inner routes beside the 55 um along the trim array. On each node they are the drain strap across the common-centroid pair (15 um beside the other side's strap, 4.02 fF), the line to the latch input (10 um side by side, 2.68 fF) and the line to the detector, reset and hold switches (10 um alone, 0.73 fF), on Metal2 at 267.9 aF/um beside one neighbour and 73.4 aF/um alone (note "Wire loads of the schematic blocks"). That is 7.4 fF more on each node, beside the 14.7 fF along the trim array (design review R5-6). Every figure of this attempt is taken with them.

Row droop, same command and draw as above, 2026-12-26.

| Figure at fast_hot | Integration nodes held, 24u/0.45u | Held, 12u/0.9u with inner routes |
| --- | --- | --- |
| Droop in one cycle, 20 samples | 115.9 to 152.5 uV | 73.7 to 109.5 uV |
| Droop in one cycle, nominal devices | 131.7 uV | 89.3 uV |
| Worst DNL | 0.473 LSB | 0.402 LSB |
| Worst INL | 0.630 LSB | 0.552 LSB |
| Worst SNDR | 58.37 dB | 58.54 dB |

Comparator figures on nominal devices, `signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0` and `signoff sim signoff/shale_split.toml model --corner C --samples 0` (the fast_hot model figures from the nominal line of the 20-sample run above), offset over 20 samples from `signoff sim signoff/shale_split.toml comparator_trim --corner tt --samples 20 -j 2`, all 2026-12-26. The 24u/0.45u column ran on the comparator and benches of the second attempt, the tt noise of the 12u/0.9u column on the noise run as mended below.

| Figure | Corner | 24u/0.45u, held | 12u/0.9u, held, inner routes |
| --- | --- | --- | --- |
| Decision time | tt | 56.4 ns | 107.5 ns |
| | slow_cold | 123.4 ns | 248.8 ns (see below) |
| | fast_hot | 31.3 ns | 62.5 ns |
| Trim step, at the pins | tt | 0.331 mV | 0.349 mV |
| | slow_cold | 0.277 mV | 0.287 mV (see below) |
| | fast_hot | 0.387 mV | 0.409 mV |
| Trim range, each side, at the pins | tt | 10.44 mV | 11.00 mV |
| | slow_cold | 8.73 mV | 9.05 mV (see below) |
| | fast_hot | 12.18 mV | 12.88 mV |
| Energy per decision | tt | 0.359 pJ | 0.364 pJ |
| | slow_cold | 0.326 pJ | 0.356 pJ (see below) |
| | fast_hot | 0.540 pJ | 0.609 pJ |
| Noise per decision (comparator_noise_mv) | tt | 0.094 mV | 0.098 mV |
| | slow_cold | | 0.072 mV (see below) |
| | fast_hot | 0.128 mV | 0.134 mV |
| Noise density (density_nv) | tt | 30.7 nV/sqrt(Hz) | 46.0 nV/sqrt(Hz) |
| | slow_cold | | 50.7 nV/sqrt(Hz) (see below) |
| | fast_hot | 31.1 nV/sqrt(Hz) | 46.9 nV/sqrt(Hz) |
| Untrimmed offset at the pins, rms of 20 samples | tt | 0.757 mV | 0.790 mV |
| Untrimmed offset at the pins, worst of 20 samples | tt | 1.668 mV | 1.754 mV |
| Decision time over 20 samples | tt | 53.0 to 58.6 ns | 102.5 to 116.3 ns |

comparator_trim's search clock is high for 225 ns and reads the decision 15 ns before its fall, so a comparator that decides in about 250 ns at slow_cold reads as unresolved there. The slow_cold figures of the 12u/0.9u column were taken with that clock lengthened (period 600 ns, high 525 ns) in a local change of the bench that was not committed. The model bench's offset block uses the same search, so the model bench was not run at slow_cold. The slow_cold noise comes from the mended noise run alone (`python3 benches/comparator_noise.py` on the header and netlist of comparator_trim's slow_cold run, 2026-12-26), which gave 0.134 mV at fast_hot as the model bench did. The decision time is read on the converter's clock in both columns.

The step spreads by 1.42 from slow_cold to fast_hot, against 1.40 for 24u/0.45u and 1.415 for kT/q, so the pair stays in weak inversion. The offset is 4 % larger in rms over the same draw, within what 20 samples resolve. The noise per decision is about the same, because the white density doubles in power with half the transconductance while the integration time doubles. The step at fast_hot is now above the architecture's 0.4 mV and the range at slow_cold still below its 9.2 mV, and both are left to the trim array, which is sized against this comparator. The energy at fast_hot rose by 13 %, which was not traced further.

The noise run integrated on comparator_trim's search clock and failed at slow_cold once the decision outlasted its 225 ns high phase ("measure fire2 failed"). It now runs on the converter's clock, and on that clock a step of up to 10 ns moved fire by up to 5 ns from one cycle to the next at tt, so that the check that the last two cycles agree within 2 % refused the run. A step ceiling of 2 ns holds them within 0.02 ns (note "Comparator noise").

## Choice

The second attempt is kept, and the third is not. With the 12u/0.9u pair the comparator decided in about 250 ns at slow_cold, and there ngspice's steps of up to 10 ns corrupted its decisions during the integration. On nominal devices at slow_cold the floating offset read +0.023, +0.227 and +0.305 mV at trim words 30, 31 and 32 with the bench's own `tran 10n 1`, where a word moves it by about 0.43 mV at the input, and -0.648, -0.227 and +0.211 mV with a 1 ns step ceiling (copies of comparator_trim's floating deck with the word forced and the half-step unit off, run with ngspice on 2026-12-26). The 24u/0.45u pair gave -0.570, -0.195 and +0.195 mV with the bench's own steps. Stops of 1 ns from the latch's firing on did not mend it, so the error arises during the integration (note "Comparator decisions in ngspice"). A 1 ns ceiling on the comparator's benches costs about twice their processor time, which CI can't carry within its 200 core-minutes, so the pair that the benches resolve at 10 ns stays until they resolve slow decisions more cheaply. The hold of the second attempt also changed from 0.5/0.13 um switches to 0.3/1 um, because the fast pull-down kicked the inputs through the pair's overlap and stopped ngspice at the inputs on the first solver setting at slow_cold and fast_hot.

The comparator is therefore the 24u/0.45u pair with its 4u tail, ia and ib held at ground after the decision, and the inner routes of the third attempt on ia and ib. On nominal devices its droop is 131.7 uV a cycle at fast_hot and its decisions take 58 ns at tt, 120 ns at slow_cold and 32 ns at fast_hot (`signoff sim signoff/shale_split.toml model --corner fast_hot --samples 0` and `signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0`, 2026-12-26). In the clean-clone CI of this comparator (`bash .ci/run`, 2026-12-26) the row read 123.1 to 187.1 uV over the 20 samples at fast_hot, the worst on sample 3, against 115.9 to 152.5 uV for the second attempt with its 0.5/0.13 um hold switches and without the inner routes, and 73.7 to 109.5 uV for the third attempt. The row stays open. The next cut is a unit capacitor of twice the area, which divides every share of the loss by the top-node capacitance.
