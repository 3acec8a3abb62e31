# Trimmed offset with floating top nodes

In a conversion the comparator decides on top nodes that float on the array's capacitance, while the trim search runs with them held at vcm through the top switches. comparator_trim therefore runs two decks on each sample.

The driven deck feeds the comparator's inputs through 1 kOhm onto 0.85 pF. It gives the untrimmed offset, the trim step and range, the carry step across word 31 to 32, the energy and the decision time. It no longer runs a trim search of its own: its trimmed offset (`offset_driven_mv`, the third case of the table below) cost a quarter of its processor time and gates nothing, so it was dropped to keep CI within its budget. The step, range and carry are figures at the comparator's pins. The untrimmed offset is divided by the input gain of the same run, so that every offset that the bench prints is at the converter's input, where the specification's limits are.

The floating deck holds the extracted array (cell sar_cdac) with the four top switches and their top_en buffer, and the top-node routes of the top level. The trim search runs as in calibration: top switches closed, every plate at vcm, one decision a system clock cycle. The trimmed offset is then found with the word held, by a search in which every step converts the first decision of a conversion. The top switches close, the six MSB-segment plates of each side track vcm minus and plus half the trial input through 1 kOhm, the switches open 1.25 us later, the plates return to vcm after one cycle and the comparator fires half a cycle after that. `offset_trimmed_mv` and `trim_word` come from this deck. The offset is referred to the converter's input by construction, since the search moves the plates.

Before the transient the floating deck measures `input_gain`, the gain from the MSB-segment plates to the top-node difference, with an .ac at 1 MHz of its own network: top switches open, comparator in reset, plates driven by 0.5 V and -0.5 V through their 1 kOhm. For that operating point 1 GOhm holds each top and LSB node at vcm, and the four resistors are raised to 1e18 Ohm before the transient starts. The gain was 0.742 at slow_cold and 0.723 at fast_hot with nominal devices (`signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0`, 2026-12-26), and it moves by less than 0.01 % between mismatch samples. The bench fails when the gain lies outside 0.5 to 1. In a held run (`--hold-from`) a deck of the same network measures the gain at both temperatures, and the trimmed and held offsets are each divided by the gain at their own temperature.

The search runs with the seventh trim bit off and the trimmed offsets are measured with it on, as cal_done switches it in the converter (note "Wire loads of the schematic blocks").

Between steps the top-node difference settled to within 0.3 uV before the switches opened, at slow_cold with nominal devices (a copy of the floating deck with the difference printed at each sampling instant, 2026-12-26).

## Results

20 mismatch samples at each corner, `signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 20 -j 3`, 2026-12-26, with the 24u/0.45u input pair, schematic comparator and trim arrays and the extracted array. Offsets are magnitudes; the step, range and carry are at the comparator's inputs.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| `offset_trimmed_mv`, floating, worst (limit 0.977 mV) | 0.570 mV (sample 1) | 0.445 mV (sample 15) | 0.602 mV (sample 1) |
| `offset_driven_mv`, worst | 0.289 mV | 0.258 mV | 0.367 mV |
| `offset_untrimmed_mv`, worst (stretch 7.81 mV) | 2.53 mV (sample 4) | 2.57 mV (sample 4) | 2.44 mV (sample 4) |
| `trim_step_mv` | 0.333 to 0.336 mV | 0.277 to 0.278 mV | 0.391 to 0.395 mV |
| `trim_range_mv` | 10.50 to 10.59 mV | 8.74 to 8.77 mV | 12.33 to 12.44 mV |
| `carry_step_mv` | 0.273 to 0.367 mV | 0.242 to 0.320 mV | 0.273 to 0.414 mV |
| Nominal devices: step, range, carry | 0.336, 10.59, 0.336 mV | 0.278, 8.75, 0.289 mV | 0.392, 12.34, 0.180 mV |
| `energy_pj` | 0.333 to 0.359 pJ | 0.304 to 0.328 pJ | 0.531 to 0.567 pJ |
| `decision_ns` | 53 to 60 ns | 116 to 130 ns | 29 to 34 ns |

The two decks found the same word on 13 of the 20 samples at slow_cold and 16 at fast_hot, and words one apart on the others. Where the words agreed, the floating offset was the driven offset divided by the gain of 0.755 to within 0.03 mV at slow_cold and 0.11 mV at fast_hot, so with these top switches the floating nodes and the comparator's kickback on them move the offset by little more than the gain does. The sign-only search leaves the offset below zero on 17 of 20 samples at both corners, and the worst floating offset is about one input-referred step or a little more (a step is 0.37 mV at slow_cold and 0.52 mV at fast_hot there).

With the seventh trim bit, the resized trim units and every offset at the input (`signoff sim signoff/shale_split.toml comparator_trim --corner fast_hot --samples 20 -j 2`, 2026-12-26, same comparator): `offset_trimmed_mv` worst 0.367 mV (sample 2), below zero on 14 of 20 samples; `offset_driven_mv` worst 0.31 mV at the input (0.227 mV at the pins); `offset_untrimmed_mv` worst 3.44 mV (sample 4, at the input); `input_gain` 0.723 on every sample; trim step 0.434 mV and range 13.67 mV at the pins on nominal devices. tt and slow_cold were run on nominal devices only (gain 0.733 and 0.742).

## Mismatch draw

ngspice draws the devices' mismatch one instance after the other, so a deck that instantiates other devices ahead of the comparator gets a different comparator from the same seed. In the first version the floating deck placed the array and top switches first, and its trim words differed from the driven deck's by up to 20 steps on the 20 slow_cold samples (sample 4: 25 against 45). The floating deck now instantiates the comparator, the trim arrays and their buffers first, in the driven deck's order, and sample 4 then found word 44 against 45. The model bench's block decks are separate runs as well, and draw the same comparator only where they keep this order.

## Numerical stops

With the new input pair and the wire loads, slow_cold sample 17 of the driven deck stopped with "timestep too small" on all three solver settings (at 8.87 us, 4.78 us and 4.37 us, `signoff sim signoff/shale_split.toml comparator_trim --corner slow_cold --samples 20 -j 3`, 2026-12-26). Copies of its deck completed with Sparse and 0.1 fF from every node to ground (`cshunt=1e-16`), with KLU and the same shunt, and with Sparse and a 1 ns step ceiling, all three with trim word 34 and a trimmed offset of 0.242 mV. Sparse with the shunt is now a fourth setting of the list.

## The 12u/0.9u pair at slow_cold

With the 12u/0.9u pair of the third droop attempt, whose decisions take about 250 ns at slow_cold, the floating deck's trimmed offset on nominal devices was 0.52 mV, and copies of the deck with the word forced to 30, 31 and 32 (seventh bit off) gave +0.023, +0.227 and +0.305 mV, against -0.648, -0.227 and +0.211 mV with a 1 ns step ceiling (2026-12-26). Without the ceiling the offset does not follow the word, so the floating figures at slow_cold are not those of the comparator until the decisions are simulated with short enough steps (note "Comparator decisions in ngspice"). With the ceiling alone and the resized trim units the floating deck found word 31 and a trimmed offset of 0.008 mV at slow_cold on nominal devices (`signoff sim signoff/shale_split.toml comparator_trim --corner slow_cold --samples 0 -D hold=--setting=klu_ceiling`, 2026-12-26). The 20-sample runs of the results above were not repeated with the final comparator.
