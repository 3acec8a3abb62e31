# Top nodes after a full-scale step

The top nodes are brought back to vcm during tracking by the four top switches and by top_short, a switch between topp and topn. All five close with top_en at t0 and open at the sampling instant, 2.5 us later.

## Failure

At t0 the plates leave the last code for the new input. After a full-scale step each MSB top node is kicked by about 0.75 V, one up and the other down. The top switch is an NMOS on the top node in series with a PMOS on the vcm side (note "Top switch leakage at fast_hot"), and near vcm each device has only about 0.5 V of gate drive at slow_cold (1.08 V). A node above vcm can't lift the middle node above about vdd - Vth, so both devices stay in weak inversion. A node below vcm is pulled up through the PMOS, which slews at its weak-inversion saturation current, about 0.4 V/us on 0.86 pF. At slow_cold the top switches alone left 1.14 LSB of top-node difference at the sampling instant.

## Fix

top_short (circuits/top_short.sp) holds two chains between the top nodes, each a pair of PMOS devices on one node in series with an NMOS on the other. After a step, the high node is the source of the PMOS pair and the low node the source of the NMOS in one of the chains, so both sides have full gate drive. At slow_cold the difference falls from 1.47 V to 0.92 V in 100 ns, to 24 mV in 1 us and to 1 mV in 1.5 us, and the top switches finish the settling of each node. top_short is driven by top_en, so the controller needs no new line, and it opens with the top switches at the sampling instant. Its channel charge then splits between two nodes at the same voltage and lands in the common mode.

While open, each chain behaves like the top switch, with its middle node floating to where both sides are off. Two leaks set the PMOS sizes. A PMOS whose terminal sits on a node at 1.0 V has its gate only 80 mV above it at 1.08 V, and at ff and 85 C one 0.15/0.13 um device leaked 60 pA in that state, hence a pair of devices 1 um long. An sg13_lv PMOS with its gate at 1.32 V leaks about 16.5 pA/um from a terminal at 0 V at fast_hot (gate-induced drain leakage, independent of length from 0.13 to 1 um), and a node near 0 V takes this current from the PMOS on it and, through the NMOS on it, from the PMOS pair of the same chain, hence the narrow width of 0.22 um.

## Bench

benches/unit/top_switch.sp is the bench top_switch of signoff/shale_split.toml, and the row top_reset holds its figure top_reset_lsb to 0.1 LSB at every corner. It runs three conversions of +1.0 V, -1.0 V and +1.0 V, 20 us apart, on the extracted array. Each conversion tracks with top_en from a kit sg13g2_buf_4, and its plates jump to the end state of its code (1023 or 0) at t2 in place of the decisions. The bench drives each plate group through 1 kOhm, and the comparator with both trim arrays (word 32) loads the top nodes. top_reset_lsb is the larger top-node difference at the two sampling instants that follow a step, taken where the buffered top_en falls through vdd/2 and divided by the array's signal gain (0.939) and the LSB (1.953 mV). settled_lsb is the same at the first sampling instant, which follows no step. The kick figures are the peak excursion of topp from vcm. The droop group of the note "Top switch leakage at fast_hot" runs in the same deck, with top_short across its top nodes.

## Results

All runs are `signoff sim signoff/shale_split.toml top_switch --corner C` on 2026-12-26, with `--at vdd=1.08` for the crossing of fast_hot at low supply. The rows without top_short come from the same deck with its two top_short lines removed for that run.

| Figure | Switches | tt | slow_cold | fast_hot | fast_hot at 1.08 V |
| --- | --- | --- | --- | --- | --- |
| top_reset_lsb | top switches alone | 0.0058 | 1.140 | 0.0062 | 0.0039 |
| top_reset_lsb | with top_short | 0.0066 | 0.0046 | 0.0028 | 0.0047 |
| Kick of topp, down and up | top switches alone | -722, +707 mV | -749, +746 mV | -666, +611 mV | |
| Kick of topp, down and up | with top_short | -710, +693 mV | -736, +732 mV | -655, +598 mV | -663, +673 mV |
| Droop over ten floating cycles, input-referred | top switches alone | 0.031 mV (0.016 LSB) | 0.006 mV (0.003 LSB) | 0.302 mV (0.154 LSB) | 0.229 mV (0.117 LSB) |
| Droop over ten floating cycles, input-referred | with top_short | 0.038 mV (0.020 LSB) | 0.005 mV (0.003 LSB) | 0.430 mV (0.220 LSB) | 0.421 mV (0.215 LSB) |
| Injection at the first opening, each node | with top_short | -0.83 mV | -0.60 mV | -1.08 mV | |

Over 20 mismatch samples at slow_cold (`--samples 20 -j 2`, same date), top_reset_lsb was 0.0014 to 0.072 LSB and settled_lsb 0.0005 to 0.011 LSB, so the row holds on these samples with less margin than at nominal. Over 6 samples at fast_hot (`--samples 6 -j 1`), top_reset_lsb was 0.0034 to 0.044 LSB and the droop 0.216 to 0.220 LSB. The droop stays within its budget of 0.25 LSB at fast_hot at both supplies, but top_short takes 0.066 LSB of it at 1.32 V and 0.098 LSB at 1.08 V. The droop in this deck counts the switches alone, while the comparator's input gates leak onto the same nodes in the converter.

## Attempts

| Change | slow_cold top_reset_lsb | fast_hot droop | Result |
| --- | --- | --- | --- |
| PMOS of 0.3 um across the top switch's NMOS, no comparator load | 0.376 LSB | 0.243 LSB | the high node settles, the low node still slews through the vcm-side PMOS, and the new drain on the top node leaks |
| top_short of single 0.3/0.13 um devices, no comparator load | 0.0043 LSB | 0.258 LSB | over the droop budget |
| top_short of single 0.15/0.13 um devices, top switch PMOS narrowed from 1.2 to 0.8 um to win back the droop | 0.025 LSB nominal, up to 0.227 LSB over 4 samples | 0.157 LSB | once the difference falls below about 0.3 V the short's PMOS has little drive and the low node slews through the narrow PMOS again |
| the same with a 1.0 um PMOS | up to 0.034 LSB over 4 samples | not run | the top switch kept at 1.2 um for margin |
| top_short of single 0.15/0.13 um devices, top switch unchanged | 0.0046 LSB, up to 0.0195 LSB over 20 samples | 0.198 LSB at 1.32 V, 1.307 LSB at 1.08 V | the PMOS on the node at 1.0 V leaks at the crossing of fast and hot at low supply |
| PMOS pairs of 0.15/0.5 um | not run | 0.199 LSB at 1.32 V, 0.259 LSB at 1.08 V | over the budget at 1.08 V |
| PMOS pairs of 0.15/1 um | 0.0069 LSB, up to 0.094 LSB over 6 samples | 0.198 LSB at 1.32 V, 0.192 LSB at 1.08 V | too little margin under mismatch |
| PMOS pairs of 0.22/1 um (kept) | 0.0046 LSB, up to 0.072 LSB over 20 samples | 0.220 LSB at 1.32 V, 0.215 LSB at 1.08 V | |

## In the converter

The model's block runs hold top_short beside the top switches, in the weights, the capacitance and the droop. adc_dc converts the code centres of 31 and 992 back to back in one deck at every corner. In the clean-clone CI of 2026-12-26 every point converted to its ideal code at every corner and the residue row held, the full-scale pair included (0.0754, 0.0894 and 0.0637 LSB at tt, slow_cold and fast_hot, note "Real-number model"), where before top_short the row read 1.014 LSB at slow_cold on +0.938 V after -0.938 V. The bench top_switch in the same run gave top_reset_lsb = 0.0068, 0.0061 and 0.0031 LSB. The crossing of fast and hot at 1.08 V was run with `--at vdd=1.08` (above) and is also a corner of benches/crossings.toml.

## The deck's own gain

The deck referred its figures to the input through a typed gain of 0.939, measured on an older array. It now runs an ac analysis of its two networks before the transient, with the top switches open and the top nodes held near vcm through 100 MOhm that the transient then lifts to 1e18 Ohm, and divides by those gains. The hold network, with no comparator on it, has a gain of 0.767 to 0.780, and the step network, with the comparator, 0.739 to 0.756, so every figure of the table above is about a fifth too small.

Runs of `signoff sim signoff/shale_split.toml top_switch --corner C` on 2026-12-26, with `--samples 20 -j 1` for the mismatch rows and `--at vdd=V` for the other supply. The droop counts the switches and top_short alone, with the nodes held at 1.0 V and 0 V for ten cycles.

| Run | step_gain | hold_gain | top_reset_lsb (row: 0.1 LSB) | droop_lsb (budget: 0.25 LSB at fast_hot) |
| --- | --- | --- | --- | --- |
| tt, nominal | 0.748 | 0.774 | 0.0085 | 0.024 |
| slow_cold, nominal | 0.756 | 0.780 | 0.0075 | 0.0033 |
| fast_hot, nominal | 0.739 | 0.767 | 0.0049 | 0.269 |
| slow_cold, 20 samples | 0.756 | 0.779 to 0.780 | 0.0005 to 0.083 | 0.0001 to 0.0047 |
| slow_cold at 1.32 V, 20 samples | 0.756 to 0.757 | 0.779 to 0.780 | 0.0098 to 0.858 | 0.0004 to 0.0042 |
| fast_hot, 20 samples | 0.739 to 0.740 | 0.767 to 0.768 | 0.0012 to 0.077 | 0.263 to 0.270 |
| fast_hot at 1.08 V, 20 samples | 0.738 to 0.739 | 0.767 to 0.768 | 0.0009 to 0.040 | 0.253 to 0.273 |

Two budgets are missed. The droop of the switches is 0.253 to 0.273 LSB at fast_hot against 0.25 LSB. With the nodes apart, the node at 0 V gains about 0.35 mV over the ten cycles, about 0.21 mV of it through the top switch, whose vcm-side PMOS has its gate at vdd over a drain near 0 V (the gate-induced drain leakage that the cell's comment names, not separated here), and about 0.13 mV through the drain junction of top_short's PMOS pair, reverse-biased by vdd (copies of the fast_hot deck with one group of switches removed). A narrower pair in top_short brought the droop to 0.242 LSB at 1.32 V and 0.235 LSB at 1.08 V, but it left up to 0.33 LSB at the sampling instant over 20 samples at slow_cold, the failure that the attempts above met, so top_short stays at 0.22/1 um. The array of twice the unit area halves the droop in volts for the same leakage.

At ss, -20 C and 1.32 V, top_reset reached 0.86 LSB on sample 3, and five of the 20 samples left more than 0.1 LSB, all after the step from +1.0 V to -1.0 V. A copy of sample 3's deck shows topp kicked to -0.13 V and pulled back to vcm only through PMOS devices with their sources at vcm and about 0.5 V of gate drive, the top switch's on the p side and top_short's, whose n-well at vdd raises its threshold by body effect more at 1.32 V than at 1.08 V. topp was still 1.3 mV below topn at the sampling instant. The row top_reset judges nominal devices at the three corners of the specification, and this crossing is not one of them, so it is recorded here and not gated.
