# Logic bench

The logic bench runs the real-number model of the converter (model/shale_split.sv) with the controller inside it, once on rtl/sar_ctrl.sv and once on the synthesised netlist build/synth/sar_ctrl.v with the kit's cell models, in Icarus Verilog. benches/logic_tb.sv drives the inputs, clock and reset of the model and watches the controller's outputs and the comparator's decisions. It pokes no internal state, so every comparator decision comes from the model's parameters. benches/logic_reset.sv is the reset test, on the bare controller. benches/logic.py compiles both from the sources on every call, runs them and prints the two figures of the specification's rows logic_bench and logic_reset.

| Call | Use |
| --- | --- |
| `signoff sim signoff/shale_split.toml logic` | both rows, as signoff runs them (logs in the run's folder) |
| `python3 benches/logic.py --out DIR` | the same outside signoff |
| `make test-rtl`, `make test-gate` | one controller each, logs in build/rtl and build/gate |

The gate runs refuse a netlist older than rtl/sar_ctrl.sv or tools/synth.ys, so `make synth` must follow any change to the controller. A failed compile or simulation, or a figure line that is missing, repeated or not a count, stops logic.py with a non-zero exit. So does a count that differs from the number of FAIL or unknown-output lines in its log.

## Runs

Each controller runs the bench five times, with the parameter files in tests/cases. Every file has the ideal weights (16, 8, 4, 2 and 1 units and the sampling unit over 33 on the own top node, and 8, 4, 2 and 1 sixteenths of a unit for the LSB segment), vref 1.0 V and vcm 0.5 V.

| Run | Parameters | Mode | Trim words found |
| --- | --- | --- | --- |
| ideal | offset_t0 -10.6 mV, steps 0.25 mV times 2^b | +noiseless | 42 (101010) |
| trim_bottom | offset_t0 -0.2 mV | +noiseless | 0 |
| trim_top | offset_t0 -15.9 mV | +noiseless | 63 |
| search_noise | offset_t0 -8.0 mV, comparator_noise 0.125 mV | +seed=1 | 31 (21 times) and 32 (20 times) |
| fair_votes | offset_t0 0, steps 1 nV times 2^b, comparator_noise 0.125 mV | +seed=1, +fair_decisions | 30 different words in 41 calibrations |

The noiseless runs convert the centre of every one of the 1024 codes, points 0.3 LSB on either side of 33 code transitions, both ends of the range past full scale and the full-scale pair of ±0.93848 V. They then reset during a conversion, during the trim search and with a 100 ns pulse between two clock edges, and release reset 0.5, 2 and 3 ns from both sides of a rising edge and 2 ns from both sides of a falling edge. Eight calibrations and 1106 codes are checked in each.

In search_noise, the offset lies exactly at the threshold of trial word 32, so the nine decisions on trim bit 5 are a fair coin, and the noise is half a trim step, so the other bits are decided correctly by the vote. In fair_votes, the trim steps are negligible against the noise, so every calibration decision is a fair coin and every bit sees votes that are split four to five. Both noisy runs calibrate 41 times, resetting at varied points of a conversion between calibrations.

## Checks

| Item | Check |
| --- | --- |
| Calibration length | cal_done rises on the 60th rising edge after reset release (the specification's limit is 64), after exactly 55 comparisons |
| Trim search | the first comparison after release is made with trim word 0 and discarded, each bit is then tried with the bits above it as voted and takes exactly nine decisions |
| Majority vote | the trim word at cal_done holds, for every bit, the majority of the nine decisions seen at the comparator's output |
| Vote coverage | fair_votes must see votes of four and of five in nine on every trim bit, and search_noise at least one of each |
| Trim word | equal to a noiseless search on the file's offset and steps, or within one step of it in search_noise |
| Codes | equal to clip(floor(vid / LSB) + 512, 0, 1023) with LSB = 2.0 V / 1024 for the value held at the sampling instant, or within 1 LSB of it in the noisy runs |
| done | high for exactly one cycle, first one whole conversion (12 cycles) after cal_done, then every 12 cycles, never without cal_done |
| Reset | every control at its reset state 1 ns after rst_n falls, and held there while rst_n is low |
| Controls | top_en, samp_en, comp_clk, done, up, dn, mid, mid_s and trim in every half cycle of calibration and of each conversion cycle, trim_n the complement of trim, no bit pair driven two ways |
| One decision a pair | up[k] and dn[k] never both high (nor unknown together) at every rising and falling clock edge, 0.5 ns after it, and 1 ps after any change of up or dn |
| Edges | top_en rises on a rising edge and falls on the falling edge of the second cycle, samp_en moves on rising edges, comp_clk rises on falling edges and falls on rising edges, each also at reset |

The bench prints every failed check with its time and ends with `failures = N`.

## Reset test

benches/logic_reset.sv drives rst_n low at time 0, when every register of the RTL or of the gate netlist is still unknown, and leaves the comparator input unknown until the first comparison. It then samples all 55 output bits of the controller (code, done, cal_done, top_en, samp_en, comp_clk, up, dn, mid, mid_s, trim and trim_n) 1 ns after reset is asserted, before any clock edge, and a quarter and three quarters into every cycle: through three cycles of reset, a release, calibration and three conversions, a second reset in a conversion, and 70 cycles after its release. It prints each output bit found unknown (X or Z) once and ends with `reset_unknown_outputs = N`, the number of such bits. logic.py adds the counts of the RTL and the gates. With the code register's reset removed from a scratch copy of the RTL, it counted 10.

## Planted fault

tests/faults/logic_vote_four_of_nine.patch keeps a trim bit on four of its nine decisions, as if the threshold had been written for a count of eight. The [[fault]] entry synthesises the patched controller again (`make synth`) and expects the row logic_bench to fail. The noiseless runs cannot see the fault, because all nine decisions agree there. The noisy runs catch it on the first vote of four, both on the RTL and on the gates.

## Runs of 2026-12-25

| Command | Result |
| --- | --- |
| `signoff sim signoff/shale_split.toml logic` | failures = 0, reset_unknown_outputs = 0, both rows met, 17 s |
| the same in a clone with the patch applied and `make synth` | failures = 2656 (368 in search_noise and 960 in fair_votes, on each controller), reset_unknown_outputs = 0 |
| `signoff run` with `--only faults -j 2`, from the project root, on a configuration that holds only this bench and this fault | caught by spec:logic_bench, 32 s |

In search_noise, 130 of the 2214 trim decisions went against the majority of their vote, and votes of four and of five came 8 and 7 times. In fair_votes, 794 of 2214 decisions went against their vote, with 61 votes of four and 52 of five. Slips tried on scratch copies of the RTL were all caught: the vote counter saturating at four, the first decision of each vote dropped, done one cycle early, the trim word cleared at the end of the search, a reset synchronizer of one flop, a settling phase one cycle short, and the trim MSB never tried.

The bench replaced the controller's own testbench, tests/sar_ctrl_tb.sv, which drove the bare controller with a behavioural comparator. Its checks of controls, edges, calibration, codes and reset moved into benches/logic_tb.sv, and its count of unknown outputs into benches/logic_reset.sv. Its trim decisions flipped at chosen places are replaced by the fair_votes run.

## One decision bit a pair

The controller drives up[k] and dn[k] from one decision bit and one decided flag of the pair (architecture, "Blocks"), so the two can't both be high, as they could when they were two flops loaded from comp and its inverse. Since the bench's comparator is never metastable, the two-flop controller passed the new check as well. With dn tied to the decided flag in a scratch copy of the RTL, `python3 benches/logic.py --controller rtl` counted 654754 failures, the first at 107.5 us ("up and dn both high or unknown after a change").

| Command, 2026-12-26 | Result |
| --- | --- |
| `make test-rtl`, `make test-gate` | failures = 0, reset_unknown_outputs = 0 on each |
| `signoff sim signoff/shale_split.toml logic` | failures = 0, reset_unknown_outputs = 0, rows logic_bench and logic_reset met |
| tests/faults/logic_vote_four_of_nine.patch applied to a copy, `make synth` and `python3 benches/logic.py` there | failures = 2656 (368 in search_noise and 960 in fair_votes, on each controller), reset_unknown_outputs = 0 |
