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

Each figure names its source: model (the real-number model of model/, with parameters from block simulations of the same corner and mismatch sample), extracted (the drawn array of layout/sar_cdac.py, extracted with capacitance only, with schematic transistors and the floorplan's wire loads in every other block), schematic (sg13_lv devices and cap_cmim from the circuit files, with the wire loads) or layout. Unless a row names another run, its figures come from `signoff run signoff/shale_split.toml` and `signoff run signoff/sar_cdac.toml` in the run of `.ci/run` on a clean clone of 2026-12-26 (commit c8b0da0), written here as CI. adc_dc runs once at each corner with the calibration from reset. comparator_trim and model run the 20 mismatch samples of their rows at each corner. The model's histogram holds 74,880 conversions of a slow ramp (72 ideal hits a code, 71.99 to 72.06 in the measured averages), and its spectrum 4096 conversions of a -1 dBFS sine with 83 cycles (1013.2 Hz at 50 kS/s).

| Figure | Limit | tt | slow_cold | fast_hot | Source | Run |
| --- | --- | --- | --- | --- | --- | --- |
| DNL, worst of 20 samples | 0.7 LSB | 0.431 LSB | 0.375 LSB | 0.542 LSB | model | CI |
| INL (end-point), worst of 20 samples | 1.0 LSB | 0.440 LSB | 0.436 LSB | 0.562 LSB | model | CI |
| SNDR at -1 dBFS and 1013 Hz, worst of 20 samples | 54 dB (58 dB stretch) | 59.51 dB | 59.58 dB | 58.96 dB | model | CI |
| Comparator noise per decision, an estimate from .noise (R3-8) | | 0.090 to 0.095 mV | 0.068 to 0.071 mV | 0.122 to 0.131 mV | schematic | CI, model bench (note "Comparator noise") |
| Loss of the floating top-node difference in one cycle at about 0.7 V apart (R4-11, R5-3) | 45 uV at fast_hot (project's row, open) | -32 to -28 uV | -35 to -34 uV | 123 to 187 uV | schematic | CI, model bench (note "Droop of the floating top nodes") |
| Largest code error of eight DC inputs after calibration | 1 LSB at tt, 2 LSB at every corner | 0 LSB | 0 LSB | 0 LSB | extracted | CI |
| Largest code difference, model against transistors, eight DC points | 1 LSB | 0 LSB | 0 LSB | 0 LSB | model and extracted | CI |
| Largest residue difference before every decision up to the first where they differ, noise-free model against transistors (R3-10, R4-9) | 0.1 LSB (project's row) | 0.0750 LSB | 0.0897 LSB | 0.0673 LSB | model and extracted | CI |
| Clock cycles from reset release to cal_done | 64 | 60 | 60 | 60 | extracted | CI |
| Top nodes topp, topn, lowest and highest, with the full-scale pair back to back (DR-1, R4-1) | | -0.149 to 1.128 V | -0.177 to 1.174 V | -0.097 to 1.039 V | extracted | CI |
| LSB-segment top nodes lsbp, lsbn (DR-1) | inside the rails | 0.086 to 0.913 V | 0.085 to 0.915 V | 0.089 to 0.908 V | extracted | CI |
| Mean power from vdd, vref and vcm over two conversions | 4 uW at tt | 1.033 uW | | | extracted, with the controller on transistors in its own deck | CI |
| Top-node difference left at the sampling instant after a full-scale step, through the deck's own gain (R4-1, R5-2) | 0.1 LSB (project's row) | 0.0085 LSB | 0.0065 LSB | 0.0036 LSB | extracted | CI, top_switch bench |
| The same over 20 samples, at 1.08 V and 1.32 V | 0.1 LSB | | 0.0005 to 0.083 LSB at 1.08 V, 0.0098 to 0.858 LSB at 1.32 V (not met) | 0.0012 to 0.077 LSB at 1.32 V, 0.0009 to 0.040 LSB at 1.08 V | extracted | `signoff sim signoff/shale_split.toml top_switch --corner C --samples 20 -j 1` with `--at vdd=V`, 2026-12-26 (note "Top nodes after a full-scale step") |
| Droop of the top switches and top_short over ten floating cycles, through the deck's own gain | 0.25 LSB at fast_hot | 0.024 LSB | 0.0033 LSB | 0.269 LSB (not met) | extracted | CI, top_switch bench |
| Slowest settling of a plate to 0.2 mV after its driver switches | 833 ns (project's row) | 31 ns | 201 ns | 22 ns | extracted | CI, bit_driver bench |
| Slowest settling of a plate to 0.2 mV of its input while tracking | 2500 ns (project's row) | 152 ns | 984 ns | 55 ns | extracted | CI, sample_switch bench |
| Controller size | | 234 kit cells, 2708 MOSFETs, 52 flops, 7 clock gates | | | synthesis | `make synth`, 2026-12-26 (note "Controller size and power") |
| Failed checks of the logic bench around the model, RTL and gates | 0 | 0 | | | model | CI |
| Controller outputs unknown after reset, RTL and gates in Icarus | 0 | 0 | | | RTL and gates | CI |
| Route violations of the controller in the kit's OpenROAD flow | 0 | 0 | | | layout | CI |
| Worst setup and hold slack, slow and fast corners with a 5 % derate | 0 ns | setup 48.65 ns, hold 0.124 ns | | | layout | CI |
| Largest weight error of a bit or the LSB segment at the MSB top node, gain removed (R3-6) | 0.1 LSB | 0.032 LSB | 0.028 LSB | 0.041 LSB | extracted | CI |
| DRC (both kit decks), LVS, area of sar_cdac | 0 errors, match | 0 errors, match, 11443 um^2 | | | layout | CI |
| Comparator offset after the trim search, floating top nodes, at the input, worst of 20 (R4-8, R5-4) | 0.977 mV | 0.508 mV | 0.617 mV | 0.570 mV | extracted | CI |
| Comparator offset after the model's own noisy trim search, at the input, worst of 20 | | 0.291 mV | 0.277 mV | 0.316 mV | model | CI |
| Comparator offset before trim, at the input, worst of 20 (R5-1) | 7.81 mV (stretch) | 2.30 mV | 2.15 mV | 2.58 mV | schematic | CI |
| Input gain from the MSB plates to the comparator's inputs | | 0.733 | 0.741 to 0.742 | 0.723 | extracted | CI, comparator_trim's floating deck |
| Trim step, at the comparator's pins (DR-2, R5-4) | 0.45 mV at fast_hot | 0.379 to 0.381 mV | 0.317 to 0.320 mV | 0.438 to 0.442 mV | schematic | CI |
| Trim range, each side, at the comparator's pins (DR-2, R4-4) | 8 mV, and 9.2 mV with 15 % margin (project's rows) | 11.93 to 12.01 mV | 9.98 to 10.07 mV | 13.80 to 13.91 mV | schematic | CI |
| Local step across the 31-to-32 carry, at the pins (DR-3) | above 0 | 0.305 to 0.430 mV | 0.273 to 0.383 mV | 0.352 to 0.445 mV | schematic | CI |
| Comparator energy per decision | | 0.335 to 0.379 pJ | 0.312 to 0.344 pJ | 0.554 to 0.575 pJ | schematic | CI |
| Comparator decision time | | 54 to 60 ns | 118 to 131 ns | 30 to 34 ns | schematic | CI |
| Offset with the trim word held from -20 C to 85 C and back, at the input, worst of 20 and the nominal run each way | 0.977 mV | 0.991 mV | 1.148 mV | 1.048 mV | schematic, inputs driven | `make trim-drift CORNER=C`, 2026-12-26 (note "Trim word held across temperature"); a part stays within 0.977 mV only inside the recalibration interval below |
| Wall time and processor time of `.ci/run` on 8 cores | 30 minutes, 200 core-minutes | 1911 s, 182.5 core-minutes at commit b3c625f (30 minutes not met); 1707 s, 162.5 core-minutes at commit c8b0da0, with the same decks; 1612 s, 158.4 core-minutes at commit c239075, where two slow_cold runs of comparator_trim failed the bench's own log check | | | | clean-clone runs of 2026-12-26 (note "Simulation time of the whole circuit") |

The top nodes leave the rails for a moment at the start of tracking after a full-scale step, when the plates leave the last code and kick each node by about 0.75 V, and the top switches and top_short bring them back to vcm well before the sampling instant. The LSB nodes stay inside the rails.

The datasheet, doc/datasheet.rst, gives the design, ports, timing and calibration as a reference manual, with these results and its plots.

ngspice stops some runs with "timestep too small" after a Newton run-away at a comparator decision, because the kit's OSDI device models have no voltage limiting. A run that stops so, and only such a run, is repeated with the next of a fixed list of solver settings, and each bench prints the setting of its figures (`solver_setting`, `solver_setting_floating` for comparator_trim's floating deck, and `controller_solver_setting` for adc_dc's controller deck). The conversions deck also holds ngspice's steps at 2 ns or less while the comparator decides. Where several settings completed, they gave the same codes and trimmed offsets (note "Comparator decisions in ngspice" in doc/notes).

The trim search is sign-only, so it stops with the offset on one side of zero, up to one word step. When cal_done rises, a seventh trim unit equal to bit 0 is switched in on node A, which moves the correction by half a word step and centres that residual, and the trim step may then reach 0.45 mV at fast_hot at the comparator's pins. The trim step and range in the table are at the pins; every offset is at the converter's input, through the input gain measured in the same run.

The trim correction follows kT/q while the threshold part of the offset that it cancels stays put, so a part drifts after calibration. Over `make trim-drift` at tt, slow_cold and fast_hot (20 samples and the nominal run each way between -20 C and 85 C, 2026-12-26) every drift at the input fits (abs(T - 31.5) + 3.62) x 1.73 uV/K x dT, where T is the trim word, and three of the 126 parts held more than 0.977 mV after the whole 105 C. With the worst floating residual of CI (0.617 mV at the input, the model's noisy search included) and 4 steps of margin, a part stays within 0.977 mV while the die temperature moves by less than 208 C / (abs(T - 31.5) + 4) since its last calibration, and 5 C holds over the whole trim range. The trim word is not a port, so rst_n should be pulsed to recalibrate after the die temperature has moved by more than 5 C (note "Trim word held across temperature" in doc/notes). Supply was not moved with the word held.

## Blocks

| Cell | File | Content |
| --- | --- | --- |
| sar_cdac | layout/sar_cdac.py (drawn), circuits/sar_cdac.sp (typed out by tools/write_sar_cdac.py, for LVS) | both sides of the split array in one common-centroid array of 4 um x 4 um cap_cmim units inside a ring of dummies: MSB segment of 16, 8, 4, 2, 1 units and a sampling unit, LSB segment of 8, 4, 2, 1 units and a termination unit at the centre, bridge of one cap_cmim 4.235 um x 4 um (26.1 fF) sized from the extracted weights; every bench of signoff/shale_split.toml simulates its capacitance-only extraction |
| sample_switch | circuits/sample_switch.sp | transmission gate from vinp or vinn to an MSB-segment bottom plate, 12 instances |
| bit_driver | circuits/bit_driver.sp | three-level driver of one bottom plate (vref, vcm or ground, or open while the plate tracks), 20 instances |
| top_switch | circuits/top_switch.sp | switch from a top node to vcm, 4 instances |
| top_short | circuits/top_short.sp | switch between topp and topn while they track, two chains of a PMOS pair on one node and an NMOS on the other, 1 instance |
| comparator | circuits/comparator.sp | PMOS-input integrating preamp with a clocked tail, latch and SR output latch, no static current; the integration nodes are held at ground from the decision to the clock's fall |
| trim_array | circuits/trim_array.sp | 6-bit binary switched-capacitor trim on one integration node with a seventh unit equal to bit 0, 2 instances (T units on one node, 63 - T on the other; the seventh unit on node A is switched in by cal_done, half a word step that centres the search's residual) |
| sar_ctrl | rtl/sar_ctrl.sv, synthesised by `make synth` into sg13g2 cells, and by the kit's OpenROAD flow in flow/sar_ctrl | conversion and power-up trim search |

The real-number model in model/ has one module for each analog block (bit_driver, sar_cdac, trim_array, comparator) and the top level shale_split, which holds rtl/sar_ctrl.sv itself. It takes the weight of every plate at both top nodes and its input gain from AC runs on the extracted array loaded as in the converter (comparator, trim arrays, top switches, top_short and the top level's route loads), its kT/C from the top-node capacitance of the same network, the comparator's offset against the trim word from transistor runs (with half of bit 0's step added once cal_done switches in the seventh trim unit), its noise from .noise with the latch held in reset, and the droop of the floating top nodes each cycle from a transient of the same loaded array, each at the corner and mismatch sample of its run (note "Real-number model" in doc/notes). `make model` compiles it with Verilator for the model bench, and the logic bench runs it in Icarus.

circuits/shale_split.sp is the top level. Kit buffers drive every control line of the analog blocks. Only the MSB segment samples the input, so the LSB top node stays inside the rails at full scale.

The top switch is an NMOS on the top node in series with a PMOS on the vcm side rather than a transmission gate, which leaked 3.07 mV of droop over the ten floating cycles at fast_hot (note "Top switch leakage at fast_hot" in doc/notes). Near vcm neither of its devices has much gate drive at slow_cold, so after a full-scale step between two samples it alone left 1.14 LSB of top-node difference at the sampling instant. top_short joins topp and topn while they track and leaves 0.0065 LSB there in CI (note "Top nodes after a full-scale step"). With the deck's own gain the droop of the switches and top_short over ten cycles is 0.269 LSB at fast_hot against the architecture's 0.25 LSB, and at ss, -20 C and 1.32 V a low top node comes back to vcm slowly enough to leave up to 0.86 LSB over 20 samples; neither is a row yet.

## Timing

A conversion takes twelve cycles of the 600 kHz clock. The top switches open at the falling edge of the second cycle, which is the sampling instant. The comparator decides in the second half of cycles 3 to 12, and the code register loads at the rising edge that starts the next conversion, when done is high for one cycle. After reset is released, calibration takes 60 cycles: two for the reset synchronizer, two for the top nodes to settle, one discarded comparison, nine decisions for each of the six trim bits, of which the majority is kept, and one cycle in which the word is held. cal_done rises at the end of that cycle, and the first conversion starts on the same edge. done rises only after a whole conversion that began after cal_done.

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |
| vref, vcm | analog in | 1.0 V and 0.5 V references |
| vinp, vinn | analog in | differential input, ±1.0 V full scale around vcm |
| clk | in | 600 kHz clock |
| rst_n | in | asynchronous active-low reset, released through a two-flop synchronizer; calibration starts on release. Pulse it to recalibrate after the die temperature has moved by more than 5 C since the last calibration |
| code[9:0] | out | offset-binary code, clip(floor((vinp - vinn) / LSB) + 512, 0, 1023) with LSB = 1.953 mV |
| done | out | high for one cycle when code is new |
| cal_done | out | high from the end of calibration until the next reset |

## Use

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module (`$PYTHON_EXE`), the Python packages of requirements.txt and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in signoff/pending.

From a fresh clone:

| Command | What it runs |
| --- | --- |
| `make adc-dc` | the main job: builds the controller's gates, their cosimulation, the drawn array and the model, then runs the whole converter with the extracted array at the typical corner (reset, calibration and eight DC conversions in one deck, the full-scale pair back to back), with the controller deck for power and the model's block runs beside it, and compares the codes and residues with the model; 1063 s at tt on 2026-12-26 with five other decks on the machine (`signoff sim signoff/shale_split.toml adc_dc --corner tt -j 1`), longer when a deck needs a second solver setting |
| `make test` | the tests: the drawn array and its rules, the logic bench on RTL and gates, the Python tests, `signoff run signoff/sar_cdac.toml` and `signoff run signoff/shale_split.toml` |

`.ci/run` installs the Python packages, runs `make test`, then prints signoff/pending, its wall time and its processor time in core-minutes. `$PDK_ROOT` must name the folder that holds ihp-sg13g2 and `$FLOW_HOME` OpenROAD-flow-scripts' flow folder. Every script stops with a message when one is unset.

Other targets: `make model` compiles the real-number model, `make plots MODEL_RUN=DIR OFFSET_RUN=DIR` makes the datasheet's PNG plots in doc/plots from signoff output folders, `make layout` draws the array into build/layout/sar_cdac.gds, `make layout-rules` measures the latch-up tie distance and wide-metal spacing on it, `make split-check` runs the whole circuit with the controller on transistors over five calibration cycles and compares its power with the sum of the two power decks (note "Power of the converter" in doc/notes), `make trim-drift CORNER=C` holds the trim word across the temperature range at the process and supply of corner C (note "Trim word held across temperature"), and `make crossings` runs the short benches at the crossings of benches/crossings.toml (note "Crossings of process, temperature, supply and passives"). LVS of the array is checked only by `signoff run signoff/sar_cdac.toml`.
