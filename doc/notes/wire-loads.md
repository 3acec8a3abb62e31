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

The architecture asks for a range of at least 9.2 mV at slow_cold (15 % over the 8 mV row) and a nominal step of at most 0.4 mV at fast_hot. The range is 31.5 steps, so the two together need the step to spread by at most 0.4 x 31.5 / 9.2 = 1.37 from slow_cold to fast_hot. The step follows n kT/q of the pair in weak inversion, and the temperatures alone spread it by 358 K / 253 K = 1.415 (1.41 to 1.43 measured with input pairs of w/l 53 and 80). No size of the trim units meets both, so the step limit was kept and the range takes what is left. Every shunt capacitor was made smaller, which raises the step per unit with little change of the load. With the final 24u/0.45u pair, whose larger drains load ia and ib more, the shunt of bit 0 is 3.99 fF instead of 4.42 fF. The nominal step at fast_hot is then 0.392 mV and the range at slow_cold 8.75 mV, a margin of 9 % over the row, not 15 % (`signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0`, 2026-12-26).
