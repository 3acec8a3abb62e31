# Controller size and power

The first controller registered every output and clocked all 68 flops on every edge. It drew about 1.9 uW at tt over calibration cycles against the 1.6 uW planned for it, and its size set the pace of every deck that holds it on transistors. The present controller keeps the same ports, timing and calibration sequence with fewer registers, and kit clock gates (sg13g2_lgcp_1) stop the clock of each register group on the edges where it holds.

| Register | Bits | Clock |
| --- | --- | --- |
| sync_first, run_n | 2 | every rising edge |
| count | 4 | every rising edge |
| top_late | 1 | every falling edge |
| ones | 3 | gated, while a trim bit is searched |
| trim_bit, trim | 3 + 6 | gated, once a trim bit |
| cal_done, top_hold, samp_en, comp_en, done | 5 | gated, on three edges of a conversion and four of calibration |
| bits, decided | 9 + 9 | three gates of three bit pairs, at their decisions and at the start of tracking |
| code | 10 | gated, once a conversion |

The mode register is gone. trim_bit counts down through the calibration steps (6 settles and discards, 5 to 0 search, 7 holds) and cal_done marks the conversions. The vote counter saturates at five, so it needs three bits. up, dn, mid and mid_s follow from bits, decided and samp_en (up is a decided one, dn a decided zero, and mid is high where the pair is undecided and, on the MSB segment, the plate does not track), so they are gates and not flops. A NOR of registered signals changes once per edge at most, except at the start of tracking, where decided may fall before samp_en rises and an MSB plate can be driven to vcm for a gate delay while its sample switch closes. Likewise, a decision of one sets bits and decided on the same edge, and dn can pulse for the skew between the two flops. up and dn can never be high together, which two flops loaded from comp and its inverse could not promise after a decision that resolves at the clock edge. Yosys's clockgate pass turns every group of at least two flops with a shared enable into one lgcp_1, and the enables are written as shared signals in rtl/sar_ctrl.sv so that the groups stay few. No enable depends on comp, and each gate latches its enable while the clock is low, as the kit cell does.

`make test-rtl test-gate` passes with the same testbench as before (reset release near both clock edges, reset mid-conversion and mid-calibration, no unknown output after reset, four of nine flipped trim decisions keeping the word and five changing it, 60 calibration cycles). The Verilog models of the kit's clock gate run in Icarus unchanged.

| Controller | Cells | MOSFETs | Flops | Clock gates | Run |
| --- | --- | --- | --- | --- | --- |
| first build | 316 | 3506 | 68 | 0 | `make synth` at the commit before the change |
| clock gates | 221 | 2720 | 52 | 7 | `make synth`, 2026-12-25 |
| one decision bit a pair | 234 | 2708 | 52 | 7 | `make synth`, 2026-12-26 |

Power was measured with the controller deck of the note "Power of the converter" at tt, clocked at the bench's 600 kHz throughout, over the nine cycles that search trim bit 5 (rising edges 5 to 14 after reset release). It counts the controller's cells from vdd and the charge of its clock, reset and comparator input pins.

| Controller | Cells from vdd | Clock pins | Comparator pin | Total | Run time |
| --- | --- | --- | --- | --- | --- |
| first build | 1.046 uW (0.872 uA) | 0.216 uW | 0.007 uW | 1.270 uW | 507 s |
| present | 0.392 uW (0.327 uA) | 0.058 uW | 0.006 uW | 0.456 uW | 407 s |

Both runs are 24.3 us of the controller deck at tt on 2026-12-25, made by `controller_deck` of benches/adc_power.py with the bench clock (`Clock()`) and run with ngspice in batch mode, one at a time beside other work on the machine. The reset pin's charge is below 0.001 uW in both. The first build reads lower here than the 1.56 to 1.58 uA of the design review, whose deck is not recorded, so only the two rows above compare like with like.

## One decision bit a pair

up and dn of a bit pair now come from one decision bit and one decided flag. The power was measured with `controller_deck` of benches/adc_power.py as adc_dc builds it at tt (calibration at 10 MHz, then two conversions at the bench clock, power over the two conversions), run outside signoff with ngspice in batch mode and the tt header of signoff/shale_split.toml, on 2026-12-26.

| Controller | Cells | MOSFETs | Solver setting | Cells from vdd | Clock pins | Comparator pin | Total | Run time |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| two flops a pair (before) | 221 | 2720 | default | 0.528 uW | 0.058 uW | 0.005 uW | 0.591 uW | 1080 s |
| first cut, decision bits not cleared | 211 | 2680 | default | 0.576 uW | 0.086 uW | 0.003 uW | 0.666 uW | 1012 s |
| present | 234 | 2708 | default | stopped by ngspice at 21.0 us | | | | 858 s |
| present | 234 | 2708 | abstol 1e-10, cshunt 1e-16 | 0.535 uW | 0.058 uW | 0.003 uW | 0.596 uW | 970 s |

The first cut loaded each decision bit only at its own decision, so every bit had an enable of its own. Yosys's clock gating needs two flops on one enable, so the nine bits stayed on the free-running clock behind a mux, and the clock pins and cells drew 0.075 uW more. Clearing the bits at the start of tracking, as the decided flags are, puts both on their group's clock gate again (6 flops on the free-running clock, as before).

With the default options, ngspice stopped the present netlist's deck at 21.0 us with "timestep too small" at the reset buffer's internal node (xbrst.net1). The figure of the present controller comes from the third solver setting of adc_dc's conversions decks, which adds 0.1 fF from every node to ground, so it is not quite like with like against the 0.591 uW row. adc_dc runs its controller deck with the default options and no rerun, so the same stop can void its power row at tt. A run with adc_dc's first setting (abstol 1e-12, klu) was stopped by hand at 24.5 us after 38 minutes.
