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

Every figure below comes from schematic transistors (sg13_lv devices and cap_cmim, with estimated wire loads on the array), not from a drawn layout. The real-number model is not built yet, so no figure comes from it. `signoff sim ... --corner C` stands for `signoff sim signoff/shale_split.toml BENCH --corner C`, and each figure names its run and date. adc_dc runs once at each corner with the calibration from reset; comparator_trim runs the 20 mismatch samples of its rows at each corner.

| Figure | Limit | tt | slow_cold | fast_hot | Run |
| --- | --- | --- | --- | --- | --- |
| Largest code error of eight DC inputs after calibration | 1 LSB at tt, 2 LSB at every corner | 1 LSB | 0 LSB | 1 LSB | adc_dc conversions deck, `signoff sim ... --corner C` and `signoff run` on a clean clone, 2026-12-25, the same figures in both |
| Clock cycles from reset release to cal_done | 64 | 60 | 60 | 60 | adc_dc, same runs |
| Top nodes topp, topn after calibration (DR-1) | inside the rails | 0.069 to 0.922 V | 0.067 to 0.927 V | 0.070 to 0.919 V | adc_dc, same runs |
| LSB-segment top nodes lsbp, lsbn after calibration (DR-1) | inside the rails | 0.056 to 0.965 V | 0.056 to 0.958 V | 0.055 to 0.963 V | adc_dc, same runs |
| Mean power from vdd, vref and vcm over the conversions | 4 uW at tt | open: no figure; the run stopped unfinished at the bench's limit of 150 minutes | | | adc_dc power deck, `signoff sim ... adc_dc --corner tt -D power=yes` (the command of `make adc-dc-power`), 2026-12-25 |
| Comparator offset after the trim search, worst of 20 | 0.977 mV | 0.289 mV | open: 0.258 mV over 17 of 20 samples | 0.336 mV | comparator_trim in `signoff run` on a clean clone, 2026-12-25 (slow_cold and fast_hot also by `signoff sim ... --corner C --samples 20` on the same day, with the same figures) |
| Comparator offset before trim, worst of 20 | 7.81 mV (stretch) | 2.32 mV | 2.37 mV (17 of 20) | 2.23 mV | comparator_trim, same runs |
| Trim step (DR-2) | | 0.326 to 0.327 mV | 0.272 to 0.273 mV (17 of 20) | 0.384 to 0.388 mV | comparator_trim, same runs |
| Trim range, each side (DR-2) | | 10.26 to 10.31 mV | 8.57 to 8.60 mV (17 of 20) | 12.09 to 12.21 mV | comparator_trim, same runs |
| Local step across the 31-to-32 carry (DR-3) | | 0.258 to 0.352 mV | 0.242 to 0.305 mV (17 of 20) | 0.242 to 0.398 mV | comparator_trim, same runs |
| Comparator energy per decision | | 0.315 to 0.339 pJ | 0.293 to 0.311 pJ (17 of 20) | 0.508 to 0.542 pJ | comparator_trim, same runs |
| Comparator decision time | | 50 to 56 ns | 111 to 121 ns (17 of 20) | 27 to 32 ns | comparator_trim, same runs |
| Offset with the trim word held from -20 C to 85 C and back, worst of 20 | 0.977 mV | 0.523 mV warmed (20 of 20), 0.836 mV cooled (19 of 20: sample 19 stopped early) | | | `make trim-drift`, tt process at 1.2 V, 2026-12-25 |

At slow_cold ngspice stops 3 of the 20 comparator_trim samples (8, 13 and 15) with "timestep too small" after a Newton run-away in the OSDI device models. Five solver settings were run and none completed all 20 (note "Comparator decisions in ngspice" in doc/notes), so offset_trimmed at slow_cold stays open in signoff/pending with the figure of the 17 samples that completed. The trim word follows temperature by at most 7.7 uV per degree over the samples of `make trim-drift` (note "Trim word held across temperature" in doc/notes), so rst_n should be pulsed to recalibrate after the die temperature has moved by more than 50 C since the last calibration.

## Blocks

| Cell | File | Content |
| --- | --- | --- |
| sar_cdac | circuits/sar_cdac.sp (typed out by tools/write_sar_cdac.py) | both sides of the split array: MSB segment of 16, 8, 4, 2, 1 units and a sampling unit, LSB segment of 8, 4, 2, 1 units and a termination unit, bridge of (16 Cu + Cp_lsb) / 15, unit 4 um x 4 um cap_cmim, estimated wire loads |
| sample_switch | circuits/sample_switch.sp | transmission gate from vinp or vinn to an MSB-segment bottom plate, 12 instances |
| bit_driver | circuits/bit_driver.sp | three-level driver of one bottom plate (vref, vcm or ground, or open while the plate tracks), 20 instances |
| top_switch | circuits/top_switch.sp | switch from a top node to vcm, 4 instances |
| comparator | circuits/comparator.sp | PMOS-input integrating preamp with a clocked tail, latch and SR output latch, no static current |
| trim_array | circuits/trim_array.sp | 6-bit binary switched-capacitor trim on one integration node, 2 instances (T units on one node, 63 - T on the other) |
| sar_ctrl | rtl/sar_ctrl.sv, synthesised by `make synth` into sg13g2 cells | conversion and power-up trim search |

circuits/shale_split.sp is the top level. Kit buffers drive every control line of the analog blocks. Only the MSB segment samples the input, so the LSB top node stays inside the rails at full scale.

The top switch is an NMOS on the top node in series with a PMOS on the vcm side rather than a transmission gate. A transmission gate leaked 3.07 mV of droop over the ten floating cycles at fast_hot against a budget of 0.49 mV, and the series pair leaks 0.37 mV (benches/unit/top_switch.sp, see the note "Top switch leakage at fast_hot" in doc/notes).

## Timing

A conversion takes twelve cycles of the 600 kHz clock. The top switches open at the falling edge of the second cycle, which is the sampling instant. The comparator decides in the second half of cycles 3 to 12, and the code register loads at the rising edge that starts the next conversion, when done is high for one cycle. After reset is released, calibration takes 60 cycles: two for the reset synchronizer, two for the top nodes to settle, one discarded comparison, nine decisions for each of the six trim bits, of which the majority is kept, and one cycle in which the word is held. cal_done rises at the end of that cycle, and the first conversion starts on the same edge. done rises only after a whole conversion that began after cal_done.

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |
| vref, vcm | analog in | 1.0 V and 0.5 V references |
| vinp, vinn | analog in | differential input, ±1.0 V full scale around vcm |
| clk | in | 600 kHz clock |
| rst_n | in | asynchronous active-low reset, released through a two-flop synchronizer; calibration starts on release. Pulse it to recalibrate after the die temperature has moved by more than 50 C since the last calibration |
| code[9:0] | out | offset-binary code, clip(floor((vinp - vinn) / LSB) + 512, 0, 1023) with LSB = 1.953 mV |
| done | out | high for one cycle when code is new |
| cal_done | out | high from the end of calibration until the next reset |

## Use

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice, Icarus Verilog, Yosys and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in signoff/pending.

From a fresh clone:

| Command | What it runs |
| --- | --- |
| `make adc-dc` | the main job: the whole converter at the typical corner (reset, calibration and eight DC conversions), with the controller deck for power beside it, about 35 minutes on two cores |
| `make test` | the tests: the controller's testbench on RTL and gates, the measurement tests, and `signoff run signoff/shale_split.toml` |

`.ci/run` installs the Python packages and runs `make test`, then prints signoff/pending and its own run time.

`make split-check` runs the whole circuit with the controller on transistors over five calibration cycles and compares its power with the sum of the two power decks (note "Power of the converter" in doc/notes).
