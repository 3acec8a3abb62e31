# Real-number model

The model in model/ converts with the controller's own RTL (rtl/sar_ctrl.sv) and one real-number module for each analog block. Every module reads its parameters by name from a file that the bench writes for one corner and one mismatch sample, so the model of a sample is built from block simulations of that same sample.

| Module | Block | Equation |
| --- | --- | --- |
| bit_driver | bit_driver and sample_switch | plate = vref, 0 or vcm as up, dn or mid is asserted, else vin while the plate tracks |
| sar_cdac | sar_cdac, top_switch and the comparator's input | at the fall of top_en each top node holds vcm plus a kT/C draw; then V_top = V_sampled + sum_j w_j (V_plate_j - V_plate_j at the sampling instant), over all 20 plates; at each rising clock edge while the nodes float, V_topn - V_topp loses droop(V_topn - V_topp), split equally between the two nodes |
| trim_array | both trim arrays | shift = sum_b T_b step_b |
| comparator | comparator | on the rise of comp_clk, decision = (V_inp - V_inn - (offset_t0 + shift) + noise draw > 0), held until the next rise |
| shale_split | top level | the controller, 20 plates, the array, the trim and the comparator, wired as circuits/shale_split.sp |

The comparator's inp is the n-side top node, as in the circuit, and the n-side drivers take up and dn crossed. The model has no settling, charge injection or kickback, and its references are ideal. Leakage of the floating top nodes enters only through the droop of their difference.

## Parameters

benches/model_blocks.py runs four block simulations one after another, on the netlist that signoff gives the bench, which holds the extracted array and the schematic top switch, comparator and trim arrays of the sample. The array is simulated as the converter loads it: with its four top switches open and the comparator, with both trim arrays at word 31, on its top nodes (design review R4-3).

| Parameters | Block simulation |
| --- | --- |
| weight_topp_* and weight_topn_* of the 20 plates | an AC run at 1 MHz of the extracted array with its four top switches open and the comparator in reset (clock low) on the top nodes: the gain from each bottom-plate bus to each top node. The floating nodes reach vcm through 100 MOhm (top nodes) and 1 GOhm (LSB nodes) for the operating point, which changes no gain by more than 1e-5 at 1 MHz |
| capacitance_topp, capacitance_topn | the same circuit and run, with a 1 A AC current into each top node in turn, C = -1 / (w Im V), every plate held |
| input_gain | half the sum, over the six sampling plates of both sides, of each plate's gain to its own top node less its gain to the other |
| offset_t0, trim_step_0 to trim_step_5 | comparator_trim's bisections of the input offset at trim words 0, 31 and 32, on transistors under its numerical-stop rule. Bits 0 to 4 share the step from word 0 to 31 in binary proportion and bit 5 takes the step from word 0 to 32, so the carry from 31 to 32 is the transistors' own |
| comparator_noise | benches/comparator_noise.py, the estimate from .noise of the note "Comparator noise" |
| droop_difference_0 to 3, droop_loss_0 to 3 | a transient of the same loaded array with the comparator clocked through its kit buffer. The four top switches hold the top and LSB nodes at vcm and open once, and all p plates then fall and all n plates rise together, so that topn - topp takes each of four levels (nominally 0.7, 0.35, 0.15 and 0.04 V, set through the array's measured gain) for three clock cycles. The loss of the difference from 10 ns before the first clock rise of a level to 10 ns before the third, halved, is the loss a cycle. The twelve floating cycles cover the ten of a conversion. The model interpolates the loss linearly between these points and zero, and in proportion above the largest |

The offset search at word 63, which gave only a check figure (trim_closure_mv), was dropped to save eight comparator cycles a run.

The trim search itself runs in the model, in the controller's RTL with the model's noise on every decision, so the trim word and the trimmed offset that the model prints (model_trim_word, model_offset_trimmed_mv) include the search noise.

## Records

The ramp runs from 8 LSB below the bottom of the range to 8 LSB above its top, in 74,880 conversions, 72 for each ideal code, so that the average of the inner codes stays above 64 hits (design review R3-9) even with a gain error of several percent. The sine is -1 dBFS, 83 cycles in 4096 conversions (1013.2 Hz at 50 kS/s), coherent and without a window. tools/converter_metrics.py measures the histogram DNL and end-point INL of the inner codes and the SNDR up to Nyquist.

The records run in a binary that Verilator builds from the model, the controller's RTL and benches/model_record.sv (`make model`). A ramp of 65,636 conversions with ideal parameters took 55 s in Icarus on an idle core (82 s with the machine loaded) and 0.6 s in the Verilator build, and under +noiseless the two gave identical codes. The model bench refuses a binary older than any of its sources. The logic bench runs the same model in Icarus.

## Results

`signoff sim signoff/shale_split.toml model --corner C --samples 20 -j 2` on 2026-12-25, with adc_dc's three corners running beside them, before the model was loaded by the comparator (R4-3). Weights from the extracted array, the other blocks on schematic transistors, noise from .noise.

| Figure | Limit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| DNL, worst of 20 | 0.7 LSB | 0.361 LSB | 0.375 LSB | 0.570 LSB |
| INL, worst of 20 | 1.0 LSB | 0.499 LSB | 0.499 LSB | 0.622 LSB |
| SNDR, worst of 20 | 54 dB (58 dB stretch) | 58.78 dB | 58.98 dB | 58.28 dB |
| SNDR, best of 20 | | 60.61 dB | 60.64 dB | 60.20 dB |
| Comparator noise per decision | | 0.091 to 0.098 mV | 0.069 to 0.073 mV | 0.123 to 0.133 mV |
| Droop in one cycle at about 0.67 V apart (droop_loss_uv) | | -15.1 to -11.5 uV | -31.5 to -30.1 uV | 169.6 to 195.9 uV |
| Trim word found by the model's search | | 28 to 38 | 28 to 40 | 27 to 37 |
| Trimmed offset in the model, with search noise | 0.977 mV | 0.035 to 0.381 mV | 0.052 to 0.311 mV | 0.047 to 0.382 mV |
| Largest bit weight error at the MSB top node | | 0.063 to 0.254 LSB | 0.064 to 0.253 LSB | 0.062 to 0.254 LSB |
| Hits a code in the histogram | 64 | 71.99 to 72.01 | 71.98 to 72.00 | 72.04 to 72.06 |
| Time of 20 samples on 2 cores, machine loaded | | 388 s | 479 s | 365 s |

The weight errors here include the cap_cmim mismatch of each sample, while sar_cdac's own row (0.1 LSB) is judged on nominal devices. The worst SNDR at every corner is that of sample 20, and the largest weight error that of sample 17. At fast_hot the droop raises the worst DNL from 0.417 LSB and the worst INL from 0.504 LSB, and lowers the worst SNDR from 58.61 dB, against a run without it. At slow_cold the comparator offset decks of six samples stopped with "timestep too small" and completed on the second setting (three samples) or the third (three), and one droop deck at slow_cold and one noise and one droop deck at tt completed on the second. Every other deck completed on the first.

A first slow_cold run without the droop failed on sample 6: the operating point of the noise deck settled with the latch released, and the noise bench refused it, although the tail was on and the held currents matched the transient's within 0.1 %. The noise bench now checks the tail and the currents, as the note "Comparator noise" says. A first droop deck set its top nodes through switches from sources that then returned to vcm, which moved the n-well of each switch's PMOS and kicked the nodes by 60 mV at tt; the plates now move the nodes, as in a conversion. Its largest difference was first 0.75 V, which put the top nodes beyond the range that they reach in a conversion (0.14 V to 0.86 V at slow_cold), and from the operating point the nodes started near ground, which the switches in weak inversion could not correct in time at slow_cold; the largest difference is now 0.7 V and the nodes start at vcm.

## Second draw of mismatch samples

CI's samples are one fixed draw, and on a fresh draw at slow_cold the noise block run refused 4 of 20 samples (design review R4-10). With the detector held for the noise run (note "Comparator noise"), the model bench ran on a second draw, `--seed 7` (samples 70001 to 70020), on 2026-12-26:

| Run | Samples with figures | DNL, worst | INL, worst | SNDR, worst | Comparator noise |
| --- | --- | --- | --- | --- | --- |
| `signoff sim signoff/shale_split.toml model --corner slow_cold --samples 20 --seed 7 -j 1` | 19 of 20 | 0.361 LSB | 0.453 LSB | 59.49 dB | 0.0707 to 0.0743 mV |
| `signoff sim signoff/shale_split.toml model --corner fast_hot --samples 20 --seed 7 -j 1` | 20 of 20 | 0.598 LSB | 0.654 LSB | 58.56 dB | 0.1256 to 0.1344 mV |
| `signoff sim signoff/shale_split.toml model --corner tt --samples 20 --seed 7 -j 1` | 20 of 20 | 0.472 LSB | 0.478 LSB | 59.31 dB | 0.0929 to 0.0986 mV |

The noise run held its bias on every sample that reached it. At slow_cold sample 70015 stopped earlier, in the offset search: one bisection step landed within microvolts of the offset and the latch had not resolved at the read, which comparator_trim's read counts as a failure. The model's offset search now counts such a step (offset_unresolved) and goes on, because whichever way the bisection then goes, the offset stays inside its last interval. Rerun alone with that change, the sample's offsets at words 0, 31 and 32 were those that the failed run had printed, with offset_unresolved = 1. A first run of the same draw also had the noise transient of sample 70011 stopped at a clock edge with the first solver setting, and the second setting's operating point then ran until the bench's 10-minute limit. The noise transient now starts from the sources alone (uic) and measures only cycles 2 and 3; it gave that sample 0.0729 mV on the first setting, and on sample 70001 the same figures as with an operating point.

The figures of CI's own draw in section "Results" come from the model before the comparator loaded the array, so the two draws are not compared figure by figure.

## Transistors against the model

adc_dc runs the same block simulations beside its conversions deck, on its own netlist of the corner, and converts its eight DC points in the model twice: with noise, for model_agreement_lsb, and without, for the residues. The transistors' residue before decision k is v(topn) - v(topp) read 10 ns before the comparator clock of that decision, k cycles after the sampling instant, referred to the input through input_gain. The model writes the same difference at the same decision, for all ten. For each point the residues are compared before every decision up to and including the first where the noise-free model decides otherwise than the transistors (the first bit in which their codes differ), since after it the two follow different paths. residue_difference_lsb is the largest difference over the eight points (design review R3-10 and R4-9). Until the third attempt only the residue before the last decision was compared.

The first model had no droop. `signoff sim signoff/shale_split.toml adc_dc --corner C` on 2026-12-25 (at tt with `-D power=no`) gave model_agreement_lsb = 0, 0 and 1 and residue_difference_lsb = 0.052, 0.024 and 1.563. At fast_hot the transistors read -0.93848 V as code 32 and that model as 31, so their bit 1 went the other way, and on the other points the residues differed by up to 0.281 LSB.

The waveforms of those runs showed where this comes from. Read 10 ns before each decision, each DAC step of the transistors is a fixed fraction of the model's weight at tt (0.9587 to 0.9595) and at slow_cold (0.9620 to 0.9627). The 4 % that is missing is top-node capacitance that the AC run of the array leaves out, mostly the comparator's input pair, and it scales signal and DAC alike. At fast_hot the fraction scattered from 0.9515 to 0.9575 from one step to the next. A scratch deck held the comparator's inputs on 1 pF floating capacitors, 300 mV apart, behind switches that leak nothing. Their difference fell by 108 uV each clock cycle at fast_hot and 20 uV at tt, and by 73 uV a cycle at fast_hot with the comparator not clocked, so the comparator's input pair leaks through its gates, in proportion to the difference, at every corner and most at fast_hot. Over a conversion this adds up to several tenths of a millivolt at the input.

The model now takes this droop from its own block run and applies it at each rising clock edge while the top nodes float. The droop deck of the block runs holds both top switches to vcm, so their leakage is in the figure too. Measured at 0.67 V, 0.33 V, 0.14 V and 0.04 V apart, the loss at fast_hot is 179, 97, 67 and 26 uV a cycle. At tt and slow_cold the difference grows slightly at 0.67 V apart (by 12 to 15 uV and 30 to 31 uV a cycle over the samples), where the switches' leakage outweighs the comparator's, which on its own took 20 uV a cycle at tt in the scratch deck. An earlier set of differences (0.75, 0.35, 0.15 and 0.04 V) set negative at fast_hot on nominal devices gave losses 7 to 9 % smaller than set positive, so the model takes the loss as odd in the difference.

`signoff sim signoff/shale_split.toml adc_dc --corner C` with the droop, on 2026-12-25 (each corner's two decks side by side, about 20 minutes):

| Corner | model_agreement_lsb | residue_difference_lsb | Largest on the other seven points |
| --- | --- | --- | --- |
| tt | 0 | 0.047 | |
| slow_cold | 0 | 0.039 | |
| fast_hot | 1 | 0.125 | 0.044 LSB (-0.65527 V) |

The noise-free model now reads -0.93848 V as 32 at fast_hot, as the transistors do; the model with noise read 31, which is the 1 LSB of model_agreement_lsb. Its bit 5 comes from a difference of about 1 mV, where the noise and the trimmed offset decide. On that point the residues still differ by 0.125 LSB (-2.103 mV against -2.347 mV), so the residue row stays open at fast_hot. Two attempts are recorded: the first model (1.563 LSB) and the droop (0.125 LSB).

### Third attempt: the array loaded by the comparator

adc_dc divided the transistors' top-node difference by the model's input_gain, which came from the array without the comparator, so the two residues were scaled differently (design review R4-3). The block runs now measure weights, top-node capacitance and input_gain with the comparator and both trim arrays on the top nodes (section "Parameters"). At tt sample 1 input_gain fell from 0.7743 to 0.7425 (0.959 of the old value, the fraction that the waveforms showed) and the top-node capacitance rose to 1.051 pF. The droop run floats the loaded array once, with all four top switches, for twelve cycles.

The first run of this attempt, `signoff sim signoff/shale_split.toml adc_dc --corner fast_hot -j 1` on 2026-12-25 with every decision compared, gave residue_difference_lsb = 0.194. Every point converted on both with the same decisions, and the largest differences lay before the first decision, on the largest inputs, in proportion to more than their size: 0.064 LSB at -0.655 V, 0.115 LSB at +0.782 V, and 0.183 and 0.194 LSB on the full-scale pair (the transistors' -938.83 mV against the model's -938.48 mV). The transistors' gain thus grows with the top-node difference. The same AC run with the top nodes held apart through their DC paths confirmed it: at fast_hot input_gain was 0.024 % higher at 0.3 V apart, 0.048 % at 0.6 V and 0.054 % at 0.9 V, the same either way round, because the comparator's input capacitance follows the top-node voltages.

The block runs therefore also measure input_gain at top-node differences of ±0.3, ±0.6 and ±0.9 V, and the model bends its top-node difference so that its incremental gain follows those ratios (gain_difference_* and gain_ratio_* in the parameter file, linear between the points). Recomputed with these parameters on the waveforms of that same run, the figure was 0.074 LSB, the largest before the last decision at -0.0049 V (0.454 mV against 0.309 mV), and the full-scale pair came to 0.071 LSB. The bench runs with the bent model are in the table below.

| Run, 2026-12-26 | model_agreement_lsb | residue_difference_lsb | Where |
| --- | --- | --- | --- |
| `signoff sim signoff/shale_split.toml adc_dc --corner tt -j 1` | 0 | 0.1265, missed | +0.938 V before decision 1 (+938.918 mV against +938.671 mV); the other points 0.055 to 0.096 |
| `signoff sim signoff/shale_split.toml adc_dc --corner fast_hot -j 1` | 1 (+0.0049 V, 514 against 515) | 0.0742 | -0.0049 V before decision 10 (0.454 mV against 0.309 mV); the full-scale pair 0.071 |
| `signoff sim signoff/shale_split.toml adc_dc --corner slow_cold -j 1` | 1 (-0.938 V read 32, +0.938 V read 991) | 1.0137, missed | the full-scale pair before decision 2: +0.938 V after -0.938 V, +436.61 mV against +438.59 mV, and -0.938 V after +0.782 V, 0.596 LSB; +0.782 V after -0.655 V, 0.211 LSB; the other four points 0.057 to 0.068 |

At tt the transistors' gain at full scale still exceeds the bent model's: before the first decision the transistors read 0.147 mV more than the model on -0.938 V and 0.247 mV more on +0.938 V, while the AC runs gave a gain only 0.04 % higher at 0.9 V apart. The AC runs hold the LSB nodes at vcm and measure the small-signal gain at each difference, which gives about half of the large-signal excess seen on the transistors, so a further attempt would measure the gain from a transient of the loaded array stepped by the sampling plates. The residue row stays open at tt with its best figure, 0.1265 LSB; the pending row needs that figure and the corners at which it is met. The 0.247 mV is not memory of the previous full-scale point, which would pull +0.938 V toward -0.938 V.

At slow_cold the row sees the memory of design review R4-1, which the codes only partly show: each point that follows a large step reads toward the previous input, by 1.98 mV (1.01 LSB) on +0.938 V after -0.938 V, by 1.16 mV on -0.938 V after +0.782 V and by 0.41 mV on +0.782 V after -0.655 V, and the two full-scale points read 991 and 32 against the model's 992 and 31. The four points that follow small steps agree within 0.07 LSB. The top switch, which can't reset a top node above vcm in time at slow_cold, is the cause, and the row is expected to close at slow_cold only with the top switch's fix.

### The third attempt in the whole of CI

In the first clean-clone CI of the merged design (`bash .ci/run`, 2026-12-26), with the comparator's new input pair, the wire loads and top_short, the row read 9.04 to 10.72 LSB at the three corners, every time before the first decision on the largest inputs. The top level now carries 22.4 fF of route on each top node, which the model's loaded array did not hold, so the model's input gain was about 2.5 % above the transistors'. The loaded array now takes the top level's own capacitor lines on the top and LSB nodes. In the second clean-clone CI (2026-12-26, commit ae3f987) the row was met at every corner, with top_short in both the converter and the model:

| Corner | model_agreement_lsb | residue_difference_lsb |
| --- | --- | --- |
| tt | 0 | 0.0754 |
| slow_cold | 0 | 0.0894 |
| fast_hot | 1 | 0.0637 |

Every DC point converted to its ideal code on the transistors at every corner in that run. The tt figure of the bent model alone, 0.1265 LSB above, came from a run without the wire loads, the new input pair and top_short, so the gain excess at full scale that it showed was not isolated further. In the same run one tt sample of the model bench was refused because its droop deck's operating point logged "gmin stepping failed" before source stepping found it, which the log check took for a failed measure. The check now passes those warnings and still fails a failed measure or a failed source stepping.

## Planted fault

tests/faults/top_switch_wide_nmos.patch widens the top switch's NMOS from 1 um to 24 um without resizing the bridge. The model bench at tt on nominal devices with it applied (2026-12-25) gave dnl_lsb = 0.724 and inl_lsb = 1.297, and weight_error_lsb = 0.695 against 0.032 without it. The fault is aimed at the row inl. signoff's own fault check, run on 2026-12-25 on the model before the droop was added with a scratch configuration that held only the model bench and this fault (`signoff run ... --only faults -j 4`, 554 s), failed the row inl at all 60 runs of the three corners, from 1.128 to 1.516 LSB, the largest at fast_hot sample 18.

The fault is now aimed at the row inl_nominal, the model's INL at tt on nominal devices with the limit of the row inl, so that signoff reruns one model run for it instead of the 60 of the row inl. The model bench with the patch applied gave inl_lsb = 1.306 on 2026-12-26, and signoff's fault check caught it in both clean-clone CI runs of 2026-12-26 (faults 3 of 3 passed).
