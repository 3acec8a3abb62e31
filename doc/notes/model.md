# Real-number model

The model in model/ converts with the controller's own RTL (rtl/sar_ctrl.sv) and one real-number module for each analog block. Every module reads its parameters by name from a file that the bench writes for one corner and one mismatch sample, so the model of a sample is built from block simulations of that same sample.

| Module | Block | Equation |
| --- | --- | --- |
| bit_driver | bit_driver and sample_switch | plate = vref, 0 or vcm as up, dn or mid is asserted, else vin while the plate tracks |
| sar_cdac | sar_cdac and top_switch | at the fall of top_en each top node holds vcm plus a kT/C draw; then V_top = V_sampled + sum_j w_j (V_plate_j - V_plate_j at the sampling instant), over all 20 plates |
| trim_array | both trim arrays | shift = sum_b T_b step_b |
| comparator | comparator | on the rise of comp_clk, decision = (V_inp - V_inn - (offset_t0 + shift) + noise draw > 0), held until the next rise |
| shale_split | top level | the controller, 20 plates, the array, the trim and the comparator, wired as circuits/shale_split.sp |

The comparator's inp is the n-side top node, as in the circuit, and the n-side drivers take up and dn crossed. The model has no settling, leakage, charge injection or kickback, and its references are ideal.

## Parameters

benches/model_blocks.py runs three block simulations side by side on the netlist that signoff gives the bench, which holds the extracted array and the schematic top switch, comparator and trim arrays of the sample.

| Parameters | Block simulation |
| --- | --- |
| weight_topp_* and weight_topn_* of the 20 plates | the AC run of benches/sar_cdac_weights.py on the extracted array with its four top switches open, the run that judges sar_cdac's weight_error row: the gain from each bottom-plate bus to each top node at 100 kHz |
| capacitance_topp, capacitance_topn | the same circuit with a 1 A AC current into each top node in turn, C = -1 / (w Im V), every plate held |
| input_gain | half the sum, over the six sampling plates of both sides, of each plate's gain to its own top node less its gain to the other |
| offset_t0, trim_step_0 to trim_step_5 | comparator_trim's bisections of the input offset at trim words 0, 31, 32 and 63, on transistors under its numerical-stop rule. Bits 0 to 4 share the step from word 0 to 31 in binary proportion and bit 5 takes the step from word 0 to 32, so the carry from 31 to 32 is the transistors' own. Word 63 is printed against the bits' sum as trim_closure_mv |
| comparator_noise | benches/comparator_noise.py, the estimate from .noise of the note "Comparator noise" |

The trim search itself runs in the model, in the controller's RTL with the model's noise on every decision, so the trim word and the trimmed offset that the model prints (model_trim_word, model_offset_trimmed_mv) include the search noise.

## Records

The ramp runs from 8 LSB below the bottom of the range to 8 LSB above its top, in 74,880 conversions, 72 for each ideal code, so that the average of the inner codes stays above 64 hits (design review R3-9) even with a gain error of several percent. The sine is -1 dBFS, 83 cycles in 4096 conversions (1013.2 Hz at 50 kS/s), coherent and without a window. tools/converter_metrics.py measures the histogram DNL and end-point INL of the inner codes and the SNDR up to Nyquist.

The records run in a binary that Verilator builds from the model, the controller's RTL and benches/model_record.sv (`make model`). Icarus took 55 s for a ramp of 65,636 conversions and Verilator 1.1 s, with the same codes wherever neither drew noise. The model bench refuses a binary older than any of its sources. The logic bench runs the same model in Icarus.

## Results

`signoff sim signoff/shale_split.toml model --corner C --samples 20 -j 3` on 2026-12-25, in /work/runs/lead/m20tt, /work/runs/lead/m20slow_cold_b and /work/runs/lead/m20fast_hot. Weights from the extracted array, the other blocks on schematic transistors, noise from .noise.

| Figure | Limit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| DNL, worst of 20 | 0.7 LSB | 0.347 LSB | 0.375 LSB | 0.417 LSB |
| INL, worst of 20 | 1.0 LSB | 0.499 LSB | 0.508 LSB | 0.504 LSB |
| SNDR, worst of 20 | 54 dB (58 dB stretch) | 58.75 dB | 58.89 dB | 58.61 dB |
| SNDR, best of 20 | | 60.59 dB | 60.61 dB | 60.38 dB |
| Comparator noise per decision | | 0.091 to 0.098 mV | 0.069 to 0.073 mV | 0.123 to 0.133 mV |
| Trim word found by the model's search | | 28 to 38 | 28 to 40 | 27 to 37 |
| Trimmed offset in the model, with search noise | 0.977 mV | 0.035 to 0.381 mV | 0.052 to 0.311 mV | 0.047 to 0.382 mV |
| Largest bit weight error at the MSB top node | | 0.063 to 0.254 LSB | 0.064 to 0.253 LSB | 0.062 to 0.254 LSB |
| Time of 20 samples on 3 cores | | 199 s | 255 s | 185 s |

The weight errors here include the cap_cmim mismatch of each sample, while sar_cdac's own row (0.1 LSB) is judged on nominal devices. The worst SNDR at every corner is sample 20, whose weights are the farthest from binary. At slow_cold the comparator offset decks of six samples stopped with "timestep too small" and completed on the second setting (three samples) or the third (three), and at tt the transient of one noise run completed on the second setting. Every other deck completed on the first.

The first slow_cold run (/work/runs/lead/m20slow_cold) failed on sample 6: the operating point of the noise deck settled with the latch released, and the noise bench refused it, although the tail was on and the held currents matched the transient's within 0.1 %. The noise bench now checks the tail and the currents, as the note "Comparator noise" says, and the second run completed every sample.

## Transistors against the model

adc_dc runs the same block simulations beside its conversions decks, on its own netlist of the corner, and converts its eight DC points in the model twice: with noise, for model_agreement_lsb, and without, for the residue before the last decision. The transistors' residue is v(topn) - v(topp) read 10 ns before the comparator clock of the last decision, ten cycles after the sampling instant, referred to the input through input_gain. The model's residue is the same difference at the same decision. residue_difference_lsb is the largest difference of the two over the eight points (design review R3-10).

`signoff sim signoff/shale_split.toml adc_dc --corner C` on 2026-12-25 (/work/runs/lead/dc1 at tt with `-D power=no`, /work/runs/lead/dc2 at slow_cold, /work/runs/lead/dc3 at fast_hot):

| Corner | model_agreement_lsb | residue_difference_lsb | Largest residue difference on the other seven points |
| --- | --- | --- | --- |
| tt | 0 | 0.052 | |
| slow_cold | 0 | 0.024 | |
| fast_hot | 1 | 1.563 | 0.281 LSB (+0.93848 V) |

At fast_hot the transistors read -0.93848 V as code 32, against 31 in the model and ideally, so their bit 1 went the other way and the residues before the last decision differ by about a bit. The residue row is open at fast_hot in signoff/pending.

The waveforms of those runs show where the rest comes from. Read 10 ns before each decision, each DAC step of the transistors is a fixed fraction of the model's weight at tt (0.9587 to 0.9595) and at slow_cold (0.9620 to 0.9627). The 4 % that is missing is top-node capacitance that the AC run of the array leaves out, mostly the comparator's input pair, and it scales signal and DAC alike. At fast_hot the same fraction scatters from 0.9515 to 0.9575 from one step to the next, and 0.1 % of the first step is about 0.4 mV at the input. Two causes were looked at and are too small to explain it. The comparator on 1 pF floating inputs (a scratch deck, /work/runs/lead/kick) moves their difference by 0.1 uV a cycle at tt and 0.37 uV a cycle at fast_hot, so its kickback returns at reset. The top-node difference drifts by at most 12 uV over the last 470 ns of a cycle at fast_hot, which adds up to well under the scatter over a conversion. The cause is not found yet. The model's DNL at fast_hot (0.417 LSB, worst of 20) does not include this scatter.

## Planted fault

tests/faults/top_switch_wide_nmos.patch widens the top switch's NMOS from 1 um to 24 um without resizing the bridge. The model bench at tt on nominal devices with it applied (/work/runs/lead/fault1, 2026-12-25) gave dnl_lsb = 0.724 and inl_lsb = 1.297, and weight_error_lsb = 0.695 against 0.032 without it. The fault is aimed at the row inl. signoff's own fault check, run on 2026-12-25 with a scratch configuration that held only the model bench and this fault (`signoff run ... --only faults -j 4`, 554 s), failed the row inl at all 60 runs of the three corners, from 1.128 to 1.516 LSB, the largest at fast_hot sample 18.
