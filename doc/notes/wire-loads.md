# Wire loads of the schematic blocks

Until a block is drawn, its schematic and the top level carry estimated wire loads, each a capacitor from the wire's net to vss with its length and the metal's capacitance per length in a comment. The capacitance per length comes from test lines drawn by layout/wire_test.py and extracted by Magic with the kit's tech file and the same commands that the sign-off uses for the drawn array (capacitance only, no threshold). Each test line is 100 um long and of minimum width (0.2 um), over substrate, and either alone, beside one grounded neighbour at minimum space (0.21 um) or between two. The total capacitance of the line, to substrate and to its neighbours, is divided by its length.

| Line | Alone | Beside one neighbour | Between two |
| --- | --- | --- | --- |
| Metal2 | 73.4 aF/um | 267.9 aF/um | 462.5 aF/um |
| Metal3 | 65.2 aF/um | 256.5 aF/um | 447.8 aF/um |

Run: `$PYTHON_EXE layout/wire_test.py build/wire_test`, 2026-12-25. A neighbour at minimum space more than triples the load of a lone line, so the estimates below say which case they take.

## Loads

Lengths follow the floorplan of the architecture: the array in the middle, its top-node and LSB-node pins facing the comparator and the four top switches, its bottom-plate buses facing the drivers and sample switches, and the controller beyond the drivers. Loads inside a block are in that block's file, loads between blocks in circuits/shale_split.sp. The extracted array ends at its pins, so no load repeats what its extraction holds.

| Net | Route | Metal, case | Length | Load |
| --- | --- | --- | --- | --- |
| ia, ib (comparator) | along the trim array (bit 5 spans 38 um and 50 um), beside its plates | Metal2, one neighbour | 55 um | 14.7 fF |
| ia, ib (comparator) | drain strap across the common-centroid pair | Metal2, one neighbour | 15 um | 4.02 fF |
| ia, ib (comparator) | to the latch inputs | Metal2, one neighbour | 10 um | 2.68 fF |
| ia, ib (comparator) | to the detector, reset and hold switches | Metal2, alone | 10 um | 0.73 fF |
| decided (comparator) | to the hold switches | Metal2, alone | 10 um | 0.73 fF |
| lp, ln (comparator) | cross-coupled latch pair | Metal2, one neighbour | 10 um | 2.7 fF |
| sa, sb (comparator) | latch sources | Metal2, alone | 5 um | 0.37 fF |
| setp, setn (comparator) | latch to the SR latch | Metal2, alone | 10 um | 0.73 fF |
| cs (comparator) | tail node across the pair's fingers | Metal2, alone | 10 um | 0.73 fF |
| topp, topn | to the comparator | Metal3, between shields | 30 um | 13.4 fF |
| topp, topn | to the top switch | Metal3, between shields | 20 um | 8.96 fF |
| lsbp, lsbn | to the top switch beside the pins | Metal3, alone | 10 um | 0.65 fF |
| bp8 to bp0, bps, bn8 to bn0, bns | to the drivers, in the bus | Metal2, between two | 30 um | 13.9 fF |
| hib, midb (bit_driver) | gate lines to the plate switches | Metal2, alone | 5 um | 0.37 fF |
| plate (bit_driver) | across the four plate switches | Metal2, alone | 8 um | 0.59 fF |
| enb (sample_switch) | enable line to the PMOS gate | Metal2, alone | 5 um | 0.37 fF |
| the twelve MSB-segment buses | on to the sample switches | Metal2, between two | 10 um | 4.62 fF |
| vinp, vinn | to the six sample switches of a side | Metal3, alone | 60 um | 3.91 fF |
| vref, vcm | along the drivers | Metal3, alone | 150 um | 9.78 fF |
| up, dn, mid (28 lines) | from the buffers at the controller to both drivers of a pair | Metal3, one neighbour | 120 um | 30.8 fF |
| samp_en | to the sample switches | Metal3, one neighbour | 150 um | 38.5 fF |
| top_en, comp_clk | past the array to the top switches and the comparator | Metal3, one neighbour | 250 um | 64.1 fF |
| trim5 to trim0, trimn5 to trimn0 | to the trim arrays | Metal3, one neighbour | 250 um | 64.1 fF |
| comp | comparator output back to the controller | Metal3, one neighbour | 250 um | 64.1 fF |

The LSB nodes get a lone line, not a shielded one, because every fF there moves the LSB segment's weight by about 0.04 LSB at the MSB top node. The bridge was sized from the array's extraction alone, so the 0.65 fF of this route is not yet in its size. Short lines from the controller's outputs to the kit buffers are left to the controller's own flow.

comparator_trim carries the top-node routes (22.4 fF on each input), the top_en line and the comparator's output route in its own decks, since it does not include the top level. The model's loaded array (weights, capacitance and droop) takes the top-node and LSB-node routes from the top level's own capacitor lines. Without them the model's input gain was 2.5 % above the transistors', and the first clean-clone CI of the merged design read residue differences of 9.0 to 10.7 LSB at the three corners, all before the first decision on the largest inputs (`bash .ci/run`, 2026-12-26).

## Effect on the trim

With the loads on ia and ib and a 16u/0.2u input pair (note "Droop of the floating top nodes"), the trim range at slow_cold was 8.52 mV and the step at fast_hot 0.384 mV, nominal devices (`signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0`, 2026-12-25). Before, with the 32u/0.4u pair and no wire loads, they were 8.57 mV and 0.384 to 0.388 mV, so the pair's smaller drains roughly made up for the 14.7 fF of wiring.

The architecture asked at first for a range of at least 9.2 mV at slow_cold (15 % over the 8 mV row) and a nominal step of at most 0.4 mV at fast_hot. The range is 31.5 steps, so the two together need the step to spread by at most 0.4 x 31.5 / 9.2 = 1.37 from slow_cold to fast_hot. The step follows n kT/q of the pair in weak inversion, and the temperatures alone spread it by 358 K / 253 K = 1.415 (1.41 to 1.43 measured with input pairs of w/l 53 and 80). No size of the trim units met both, so the step limit was kept and the range took what was left. With the 24u/0.45u pair the shunt of bit 0 was 3.99 fF, the nominal step at fast_hot 0.392 mV and the range at slow_cold 8.75 mV, a margin of 9 % over the row (first attempt at trim_range_margin).

## Half bit and second sizing

The step limit comes from the residual after the search. A sign-only search stops with the offset on one side of zero, up to one word step, whatever constant the arrays add, because a fixed capacitor moves the offset of every word alike and the search then settles one word away. A capacitor that is present after the search and absent during it does move the residual. Each trim array therefore has a seventh bit with its own port, a copy of bit 0. A word step moves a unit of bit 0 onto one integration node and off the other, so bit 0's unit on one node alone is half a word step. In the converter the seventh bit of the ia array is driven by cal_done and that of the ib array is tied off, so both arrays carry the same load during the search and half a word step is added to ia once calibration ends. The trimmed offsets of the floating deck were below zero on 17 of 20 samples, and capacitance added on ia moves the offset as a higher word does, which is the direction that centres them.

A first version of the seventh bit had half of bit 0's unit, which moved the offset by a quarter of a word step (0.117 mV against a step of 0.445 mV at the pins, fast_hot, nominal devices, a copy of the driven deck with word 31 searched with the bit off and on, 2026-12-26). Over 20 samples at fast_hot its trimmed offsets stayed below zero on 18 of 20, the worst at 0.508 mV at the input (`signoff sim signoff/shale_split.toml comparator_trim --corner fast_hot --samples 20 -j 2`, 2026-12-26).

With the residual centred, the budget of the architecture (half the largest local step at the carry with the units' mismatch, plus three sigma of the search noise, below 0.9 mV at the input) allows a nominal step of 0.45 mV at fast_hot. Every shunt was cut from 3.99 fF to 3.43 fF a unit of bit 0, which raises the step per unit by 10 % (0.742 fF to 0.818 fF) with a little more load in the off state. The series capacitors are unchanged.

| Nominal devices | Step, tt | Step, slow_cold | Step, fast_hot | Range, slow_cold | Carry, slow_cold | Carry, fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| Before, 3.99 fF shunt | 0.336 mV | 0.278 mV | 0.392 mV | 8.75 mV | 0.289 mV | 0.180 mV |
| After, 3.43 fF shunt and the seventh bit | 0.369 mV | 0.307 mV | 0.434 mV | 9.68 mV | 0.320 mV | 0.445 mV |

| 20 samples at fast_hot, `offset_trimmed_mv` at the input | Worst | Below zero |
| --- | --- | --- |
| Before (note "Trimmed offset with floating top nodes") | 0.602 mV | 17 of 20 |
| Seventh bit of half bit 0's unit | 0.508 mV | 18 of 20 |
| Seventh bit equal to bit 0 | 0.367 mV | 14 of 20 |

Step, range and carry are at the comparator's pins. Runs: `signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0` for the nominal rows and the same with `--samples 20 -j 2` at fast_hot, 2026-12-26, with the comparator of the build at 145964f (24u/0.45u pair); the tt step before is from the note "Trimmed offset with floating top nodes". With the seventh bit the driven residuals at the pins lie between -0.195 and +0.227 mV, centred on zero, and the floating residuals between -0.367 and +0.305 mV at the input. The range at slow_cold, 9.68 mV, meets trim_range_margin with 5 % to spare, the second recorded attempt at that row. The comparator with the narrower input pair of the droop cuts loads ia and ib less, so the sizing must be checked again on it; until then the figures above hold for the 24u/0.45u pair only. slow_cold and tt were not run over 20 samples with the seventh bit.

## Trim units on the kept comparator

The third droop attempt (12u/0.9u pair) was not kept (note "Droop of the floating top nodes"), and its slow_cold figures above came from a setting that the bench reaches only after two numerical stops. The comparator is the 24u/0.45u pair with ia and ib held after the decision and the inner routes of ia and ib, 7.4 fF more on each node. On it, with the 3.54 fF shunt, the nominal step at fast_hot was 0.396 mV and the range at slow_cold 8.97 mV, under the 9.2 mV of trim_range_margin. Bit 0's shunt is now 3.02 fF (1.14 um by 1.636 um), every other shunt 2^i times it in the model's area and perimeter terms, the series capacitors unchanged and the seventh bit a copy of bit 0. This is the second recorded attempt at trim_range_margin: the residual centred by the seventh bit, with the step raised to what that allows.

| Nominal devices, kept comparator | Step, tt | Step, slow_cold | Step, fast_hot | Range, slow_cold | Carry, slow_cold | Carry, fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| 3.54 fF shunt | 0.341 mV | 0.285 mV | 0.396 mV | 8.97 mV | 0.289 mV | 0.352 mV |
| 3.02 fF shunt | 0.380 mV | 0.318 mV | 0.440 mV | 10.02 mV | 0.320 mV | 0.398 mV |

Runs: `signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0`, 2026-12-26, every deck on its first solver setting but the floating deck at slow_cold, on its second. Step, range and carry are at the comparator's pins. The range of 10.02 mV meets trim_range_margin with 9 % to spare, and the step at fast_hot stays under the 0.45 mV that the centred residual allows. The figures over 20 samples at every corner come from the clean-clone CI (design review, R4-4 and R5-4).
