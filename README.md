# shale-split

Shale-split is a 10-bit, 50 kS/s fully differential SAR ADC IP on IHP SG13G2 for a wearable biopotential chip. It converts a differential input of ±1.0 V around vcm = 0.5 V from a 1.2 V supply, with vref = 1.0 V. A bridge-split capacitive DAC with Vcm-based switching samples the input on its bottom plates, a PMOS-input dynamic comparator resolves one bit per cycle of the 600 kHz clock, and a SystemVerilog controller runs both the twelve-cycle conversion and the comparator's offset trim at power-up.

```
 vinp ──1k──┬── sample_switch x6 ──┐                      ┌── top_switch x2 ── vcm
            │                      │  sar_cdac (p side)   │
            │          bit_driver ─┤  MSB 16 8 4 2 1 s ───┼── topp ──┐
            │          x10         │  bridge              │          │ inn
            │                      │  LSB 8 4 2 1 t ──────┴── lsbp   │
            │                                                       comparator ── comp ──┐
 vinn ──1k── same on the n side ──────────────────────────── topn ──┘ inp   │ ia  ib     │
                                                                      trim_array x2      │
 clk, rst_n ──► sar_ctrl (synthesised sg13g2 cells) ◄───────────────────────────────────┘
                  │ up, dn, mid, samp_en, top_en, comp_clk, trim ──► kit buffers ──► switches and drivers
                  └──► code[9:0], done, cal_done
```

## Results

Each figure names its source: model (the real-number model of model/, with parameters from block simulations of the same corner and mismatch sample), extracted (the drawn array of layout/sar_cdac.py, extracted with capacitance only, with schematic transistors in every other block), schematic (sg13_lv devices and cap_cmim from the circuit files) or layout. `signoff sim ... --corner C` stands for `signoff sim signoff/shale_split.toml BENCH --corner C`. adc_dc runs once at each corner with the calibration from reset; comparator_trim and model run the 20 mismatch samples of their rows at each corner. The model's histogram holds 74,880 conversions of a slow ramp (72 ideal hits a code, 71.98 to 72.06 in the measured averages), and its spectrum 4096 conversions of a -1 dBFS sine with 83 cycles (1013.2 Hz at 50 kS/s).

| Figure | Limit | tt | slow_cold | fast_hot | Source | Run |
| --- | --- | --- | --- | --- | --- | --- |
| DNL, worst of 20 samples | 0.7 LSB | 0.361 LSB | 0.375 LSB | 0.570 LSB | model | model, `signoff sim ... --corner C --samples 20 -j 2`, 2026-12-25 (note "Real-number model") |
| INL (end-point), worst of 20 samples | 1.0 LSB | 0.499 LSB | 0.499 LSB | 0.622 LSB | model | model, same runs |
| SNDR at -1 dBFS and 1013 Hz, worst of 20 samples | 54 dB (58 dB stretch) | 58.78 dB | 58.98 dB | 58.28 dB | model | model, same runs |
| Comparator noise per decision, an estimate from .noise (R3-8) | | 0.091 to 0.098 mV | 0.069 to 0.073 mV | 0.123 to 0.133 mV | schematic | model, same runs (note "Comparator noise") |
| Largest code difference, model against transistors, eight DC points | 1 LSB | 0 LSB | 0 LSB | 1 LSB (-0.93848 V, transistors 32, model with noise 31) | model and extracted | adc_dc, `signoff sim ... --corner C`, 2026-12-25, with the model's droop |
| Droop of the floating top-node difference in one cycle at about 0.67 V apart | | -15 to -12 uV | -31 to -30 uV | 170 to 196 uV | schematic | model, `--samples 20` runs above |
| Largest residue difference before the last decision, noise-free model against transistors (R3-10) | 0.1 LSB | 0.047 LSB | 0.039 LSB | 0.125 LSB, not met (open in signoff/pending) | model and extracted | adc_dc, same runs |
| Largest code error of eight DC inputs after calibration | 1 LSB at tt, 2 LSB at every corner | 0 LSB | 0 LSB | 1 LSB | extracted | adc_dc, `signoff sim ... --corner C`, 2026-12-25, both conversions decks on the first solver setting at every corner |
| Input of the largest error (the first point converted when every point is exact) | | -0.93848 V (every point exact) | -0.93848 V (every point exact) | -0.93848 V, read as 32 against 31 | extracted | adc_dc, same runs |
| Clock cycles from reset release to cal_done | 64 | 60 | 60 | 60 | extracted | adc_dc, same runs |
| Top nodes topp, topn after calibration (DR-1) | inside the rails | 0.144 to 0.850 V | 0.142 to 0.855 V | 0.147 to 0.846 V | extracted | adc_dc, same runs |
| LSB-segment top nodes lsbp, lsbn after calibration (DR-1) | inside the rails | 0.083 to 0.920 V | 0.082 to 0.921 V | 0.085 to 0.916 V | extracted | adc_dc, same runs |
| Mean power from vdd, vref and vcm over two conversions | 4 uW at tt | 0.895 uW: analog blocks and kit buffers 0.304 uW, controller 0.591 uW | | | extracted, with the controller on transistors in its own deck | adc_dc at tt, same run |
| Sum of the two power decks against the whole circuit, five calibration cycles | | +0.503 % | | | extracted | `make split-check`, 2026-12-25 |
| Controller power over the search of trim bit 5 | | 0.456 uW | | | schematic (synthesised cells) | controller deck, note "Controller size and power", 2026-12-25 |
| Controller size | | 221 kit cells, 2720 MOSFETs, 52 flops, 7 clock gates (first build: 316, 3506, 68, 0) | | | synthesis | `make synth`, 2026-12-25 |
| Failed checks of the logic bench around the model, RTL and gates | 0 | 0 | | | model | logic, `signoff sim signoff/shale_split.toml logic`, 2026-12-25 (note "Logic bench") |
| Controller outputs unknown after reset, RTL and gates in Icarus | 0 | 0 | | | RTL and gates | logic, same run |
| Route violations of the controller in the kit's OpenROAD flow | 0 | 0 | | | layout | flow, `signoff sim signoff/shale_split.toml flow`, 2026-12-25 (note "Controller in the OpenROAD flow") |
| Worst setup and hold slack, slow and fast corners with a 5 % derate | 0 ns | setup 48.61 ns, hold 0.125 ns | | | layout | flow, same run |
| Largest weight error of a bit or the LSB segment at the MSB top node, gain removed (R3-6) | 0.1 LSB | 0.032 LSB | 0.028 LSB | 0.041 LSB | extracted | `signoff run signoff/sar_cdac.toml -j 1`, 2026-12-25 |
| DRC (both kit decks), LVS, area of sar_cdac | 0 errors, match | 0 errors, match, 11443 um^2 | | | layout | same run |
| Comparator offset after the trim search, worst of 20 | 0.977 mV | 0.289 mV | 0.258 mV | 0.336 mV | schematic | comparator_trim, `signoff sim ... --corner C --samples 20 -j 2`, 2026-12-25 (note "Comparator decisions in ngspice") |
| Comparator offset after the model's own noisy trim search, worst of 20 | | 0.381 mV | 0.311 mV | 0.382 mV | model | model, `--samples 20` runs above |
| Comparator offset before trim, worst of 20 | 7.81 mV (stretch) | 2.32 mV | 2.37 mV (17 of 20) | 2.23 mV | schematic | comparator_trim in `signoff run` on a clean clone, 2026-12-25, before slow_cold samples 8, 13 and 15 were rerun with the next solver setting |
| Trim step (DR-2) | | 0.326 to 0.327 mV | 0.272 to 0.273 mV (17 of 20) | 0.384 to 0.388 mV | schematic | comparator_trim, same run |
| Trim range, each side (DR-2) | | 10.26 to 10.31 mV | 8.57 to 8.60 mV (17 of 20) | 12.09 to 12.21 mV | schematic | comparator_trim, same run |
| Local step across the 31-to-32 carry (DR-3) | | 0.258 to 0.352 mV | 0.242 to 0.305 mV (17 of 20) | 0.242 to 0.398 mV | schematic | comparator_trim, same run |
| Comparator energy per decision | | 0.315 to 0.339 pJ | 0.293 to 0.311 pJ (17 of 20) | 0.508 to 0.542 pJ | schematic | comparator_trim, same run |
| Comparator decision time | | 50 to 56 ns | 111 to 121 ns (17 of 20) | 27 to 32 ns | schematic | comparator_trim, same run |
| Offset with the trim word held from -20 C to 85 C and back, worst of 20 | 0.977 mV | 0.523 mV warmed (20 of 20), 0.836 mV cooled (19 of 20: sample 19 stopped early) | | | schematic | `make trim-drift`, tt process at 1.2 V, 2026-12-25 |

The datasheet, doc/datasheet.rst, gives the design, ports, timing and calibration as a reference manual, with these results and its plots.

ngspice stops some runs with "timestep too small" after a Newton run-away at a comparator decision, because the kit's OSDI device models have no voltage limiting. A run that stops so, and only such a run, is repeated with the next of a fixed list of solver settings, and each bench prints the setting of its figures (`solver_setting`, `solver_setting_floating` for comparator_trim's floating deck, and `controller_solver_setting` for adc_dc's controller deck). The conversions deck also holds ngspice's steps at 2 ns or less while the comparator decides. Where several settings completed, they gave the same codes and trimmed offsets (note "Comparator decisions in ngspice" in doc/notes).

The trim correction follows kT/q while the threshold part of the offset that it cancels stays put, so a part drifts after calibration. Over `make trim-drift` at tt, slow_cold and fast_hot (20 samples each way, 2026-12-26, on the comparator before its input pair was resized) every drift fits (abs(T - 31.5) + 3.5) x 1.08 uV/K x dT, where T is the trim word. A part may therefore move by 489 C / (abs(T - 31.5) + 4) since its last calibration, and 13 C holds over the whole trim range. The trim word is not a port, so rst_n should be pulsed to recalibrate after the die temperature has moved by more than 13 C (note "Trim word held across temperature" in doc/notes).

## Blocks

| Cell | File | Content |
| --- | --- | --- |
| sar_cdac | layout/sar_cdac.py (drawn), circuits/sar_cdac.sp (typed out by tools/write_sar_cdac.py, for LVS) | both sides of the split array in one common-centroid array of 4 um x 4 um cap_cmim units inside a ring of dummies: MSB segment of 16, 8, 4, 2, 1 units and a sampling unit, LSB segment of 8, 4, 2, 1 units and a termination unit at the centre, bridge of one cap_cmim 4.235 um x 4 um (26.1 fF) sized from the extracted weights; every bench of signoff/shale_split.toml simulates its capacitance-only extraction |
| sample_switch | circuits/sample_switch.sp | transmission gate from vinp or vinn to an MSB-segment bottom plate, 12 instances |
| bit_driver | circuits/bit_driver.sp | three-level driver of one bottom plate (vref, vcm or ground, or open while the plate tracks), 20 instances |
| top_switch | circuits/top_switch.sp | switch from a top node to vcm, 4 instances |
| top_short | circuits/top_short.sp | switch between topp and topn while they track, two chains of a PMOS pair on one node and an NMOS on the other, 1 instance |
| comparator | circuits/comparator.sp | PMOS-input integrating preamp with a clocked tail, latch and SR output latch, no static current |
| trim_array | circuits/trim_array.sp | 6-bit binary switched-capacitor trim on one integration node, 2 instances (T units on one node, 63 - T on the other) |
| sar_ctrl | rtl/sar_ctrl.sv, synthesised by `make synth` into sg13g2 cells, and by the kit's OpenROAD flow in flow/sar_ctrl | conversion and power-up trim search |

The real-number model in model/ has one module for each analog block (bit_driver, sar_cdac, trim_array, comparator) and the top level shale_split, which holds rtl/sar_ctrl.sv itself. It takes the weight of every plate at both top nodes from an AC run on the extracted array, its kT/C from the top-node capacitance of the same network, the comparator's offset against the trim word from transistor runs, its noise from .noise, and the droop of the floating top nodes each cycle from a transient of the comparator and top switches, each at the corner and mismatch sample of its run (note "Real-number model" in doc/notes). `make model` compiles it with Verilator for the model bench, and the logic bench runs it in Icarus.

circuits/shale_split.sp is the top level. Kit buffers drive every control line of the analog blocks. Only the MSB segment samples the input, so the LSB top node stays inside the rails at full scale.

The top switch is an NMOS on the top node in series with a PMOS on the vcm side rather than a transmission gate, which leaked 3.07 mV of droop over the ten floating cycles at fast_hot (note "Top switch leakage at fast_hot" in doc/notes). Near vcm neither of its devices has much gate drive at slow_cold, so after a full-scale step between two samples it alone left 1.14 LSB of top-node difference at the sampling instant. top_short joins topp and topn while they track and leaves 0.0046 LSB there (note "Top nodes after a full-scale step").

## Timing

A conversion takes twelve cycles of the 600 kHz clock. The top switches open at the falling edge of the second cycle, which is the sampling instant. The comparator decides in the second half of cycles 3 to 12, and the code register loads at the rising edge that starts the next conversion, when done is high for one cycle. After reset is released, calibration takes 60 cycles: two for the reset synchronizer, two for the top nodes to settle, one discarded comparison, nine decisions for each of the six trim bits, of which the majority is kept, and one cycle in which the word is held. cal_done rises at the end of that cycle, and the first conversion starts on the same edge. done rises only after a whole conversion that began after cal_done.

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |
| vref, vcm | analog in | 1.0 V and 0.5 V references |
| vinp, vinn | analog in | differential input, ±1.0 V full scale around vcm |
| clk | in | 600 kHz clock |
| rst_n | in | asynchronous active-low reset, released through a two-flop synchronizer; calibration starts on release. Pulse it to recalibrate after the die temperature has moved by more than 13 C since the last calibration |
| code[9:0] | out | offset-binary code, clip(floor((vinp - vinn) / LSB) + 512, 0, 1023) with LSB = 1.953 mV |
| done | out | high for one cycle when code is new |
| cal_done | out | high from the end of calibration until the next reset |

## Use

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module (`$PYTHON_EXE`), the Python packages of requirements.txt and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in signoff/pending.

From a fresh clone:

| Command | What it runs |
| --- | --- |
| `make adc-dc` | the main job: the whole converter with the extracted array at the typical corner (reset, calibration and eight DC conversions in two decks side by side), with the controller deck for power beside them; 1055 s on three cores at tt on 2026-12-25, when no deck stopped numerically, and up to three times as long when a deck needs all three solver settings |
| `make test` | the tests: the drawn array and its rules, the logic bench on RTL and gates, the Python tests, `signoff run signoff/sar_cdac.toml` and `signoff run signoff/shale_split.toml` |

`.ci/run` installs the Python packages, runs `make test`, then prints signoff/pending, its wall time and its processor time in core-minutes. `$PDK_ROOT` must name the folder that holds ihp-sg13g2 and `$FLOW_HOME` OpenROAD-flow-scripts' flow folder. Every script stops with a message when one is unset.

Other targets: `make model` compiles the real-number model, `make plots MODEL_RUN=DIR OFFSET_RUN=DIR` makes the datasheet's PNG plots in doc/plots from signoff output folders, `make layout` draws the array into build/layout/sar_cdac.gds, `make layout-rules` measures the latch-up tie distance and wide-metal spacing on it, `make split-check` runs the whole circuit with the controller on transistors over five calibration cycles and compares its power with the sum of the two power decks (note "Power of the converter" in doc/notes), `make trim-drift CORNER=C` holds the trim word across the temperature range at the process and supply of corner C (note "Trim word held across temperature"), and `make crossings` runs the short benches at the crossings of benches/crossings.toml (note "Crossings of process, temperature, supply and passives"). LVS of the array is checked only by `signoff run signoff/sar_cdac.toml`.
