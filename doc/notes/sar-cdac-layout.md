# Drawn split array

layout/sar_cdac.py draws sar_cdac from the kit's cap_cmim PCells, one instance for each unit (4 um x 4 um) and one for each bridge, and `make layout` writes build/layout/sar_cdac.gds. tools/write_sar_cdac.py types out the schematic that LVS compares with it. Both take the unit and bridge sizes from tools/write_sar_cdac.py.

## Floorplan

Units sit on a 6.2 um grid of 19 columns and 11 rows. Column 9 is 11 um wide and holds the bridges. Each row's units share one top node, so its top plates are joined by a single TopMetal2 strip.

| Row | Content |
| --- | --- |
| 0, 10 | dummies, both plates on vss |
| 1, 8 | topn: 8, 4, 2 and 1 units of bits 8 to 5, and the single unit (bns in row 1, bn4 in row 8) |
| 2, 9 | topp: the same, with bp4 in row 2 and bps in row 9 |
| 3, 7 | dummies, with a gap at the centre for the bridge's top-plate stub |
| 4 | lsbp: 8, 4, 2 and 1 units of bits 3 to 0, the termination unit, bridge p at the centre |
| 5 | dummies, between the two LSB rows |
| 6 | lsbn, as row 4, bridge n at the centre |

Row 9 holds the pattern of row 2 in reverse column order, and row 8 that of row 1, so every MSB bit of a side with more than one unit has its centroid on the centre column. In each LSB row, bits 3 to 1 sit in pairs about the centre column, with bit 0 and the termination unit beside it. The units of the n side mirror those of the p side through the array's centre, while the bridges' pads and the trunks are not mirrored. The MSB rows of a side sit half a row off the array's centre, and the single units of bit 4 and the sampling unit have no centroid of their own.

The columns 0 and 18 and the rows 0 and 10 form the dummy ring. Dummies beside MSB units (the row ends of rows 1, 2, 8 and 9, and the centre of rows 1 and 9) carry the row's top node with the bottom plate on vss, so every MSB unit sees the same neighbours. Five such dummies on each side are listed in the schematic (xcpd and xcnd). Every other dummy has both plates on vss, and LVS drops it.

| Layer | Use |
| --- | --- |
| Metal2 | one trunk for each bottom-plate bus and vcm, left of the array, labelled at its lower end |
| Metal3 | bus tracks under each active row, one for each bus with units in that row |
| Metal4 | vss sheet over the whole array, with a hole at each plate's via stack |
| Metal5 | bottom plates; a vss mesh 0.3 um from every plate that is not on vss |
| TopMetal1 | top plates; the topp and topn trunks right of the array; ties of the vss dummies; bridge stubs |
| TopMetal2 | one strip along each active row; the MSB rows leave to the right, the LSB rows to the left over their own buses |

The vss sheet keeps the bus tracks away from the top plates, and the mesh ends every plate's sideways field on vss. No LSB strip crosses an MSB trunk. Each bridge has its top plate on the MSB node and its bottom plate on the LSB node. A TopMetal1 stub joins the top plate through the gap in the dummy row to a landing pad on the MSB row of its side, and the bottom plate is widened to the right to reach the LSB strip through TopVia1 and TopVia2.

Under each stub, a Metal5 finger of the MSB node runs between two fingers of the bridge's bottom plate (0.3 um apart, 4 um long). This wiring capacitance of about 1.4 fF lies beside the bridge. The LSB node carries about 39 fF of wiring that does not follow the MIM corners (cap_bcs and cap_wcs scale the MIM by 0.9 and 1.1), and without the fingers the segment's weight moved by 0.14 LSB from slow_cold to fast_hot. With the fingers it moves by 0.02 LSB.

## Ports

The ports are labelled on metal in the top cell with the schematic's names and order. topp and topn are on their TopMetal1 trunks, lsbp and lsbn on their TopMetal2 strips, the buses and vcm on their Metal2 trunks, and vss on the Metal5 mesh. The substrate has no tap in the array, and the extracted netlist ties it to ground.

## Checks

`signoff run signoff/sar_cdac.toml -j 1` of 2026-12-25 passed DRC (both of the kit's KLayout decks), LVS and the extraction, with an area of 11443 um^2, and ended SIGNOFF PASS. `signoff extract signoff/sar_cdac.toml sar_cdac` writes build/extracted/sar_cdac.spice in about 4 s. The weights are given in the note "Bridge size from the extracted array".

signoff/shale_split.toml lists sar_cdac with this layout and capacitance-only extraction, so adc_dc and every other bench of that configuration simulate the extracted array. `signoff sim signoff/shale_split.toml adc_dc --corner tt` of 2026-12-25 gave code_error_lsb = 1 (+0.9375 V read as 991 against 992, the other seven points exact) and cal_cycles = 60, the same largest error as with the schematic array. The top nodes swung between 0.144 V and 0.850 V against 0.069 V and 0.922 V before, because the dummies on the MSB nodes and the wiring add to the top-node capacitance. Its conversions deck took 2326 s, of which the extraction accounts for about 13 % (note "Simulation time of the whole circuit"). With the layout missing, the same command gives no value for any row of adc_dc. With the DC points later moved to the centres of their codes and split into two decks, the same command at tt, slow_cold and fast_hot (2026-12-25) gave code_error_lsb = 0, 0 and 1 on the extracted array (note "Simulation time of the whole circuit").

## Attempts

Each attempt below was drawn, extracted and measured with `signoff sim signoff/sar_cdac.toml sar_cdac_weights --corner tt` on 2026-12-25. The figure is the largest weight error defined in the note "Bridge size from the extracted array".

| Attempt | Figure at tt | Cause | Fix |
| --- | --- | --- | --- |
| Six active rows (topn, topp, lsbp, lsbn, topn, topp), no dummy rows, bridge 4.405 um | 4.93 LSB, segment at 20.8 LSB | 9.8 fF between the adjacent lsbp and topp rows lay beside the bridge, and 8.9 fF joined lsbp and lsbn | dummy rows around each LSB row |
| Dummy rows, Metal4 tracks under the rows | 0.17 LSB, bit 8 light | each track lay open below the gaps beside its row's top plates, so a bit's coupling to the MSB node followed its track and not its units (0.37 fF a unit for bit 8 against 0.42 fF for bit 6) | Metal3 tracks under a Metal4 vss sheet |
| The same, with the row-end dummies on the MSB node | 0.16 LSB | as above; the row ends were not the cause | kept, so the MSB rows stay uniform |
| Metal3 tracks under the sheet | 0.18 LSB, differential segment 0.28 LSB light | the LSB strips crossed both TopMetal1 trunks on their way out, 0.24 fF from each LSB node to the other side's MSB node | LSB strips leave to the left |
| LSB strips to the left, bridge 4.505 um | 0.031 at tt, 0.072 at slow_cold, 0.101 at fast_hot | the LSB node's wiring does not scale with the MIM corners | Metal5 fingers beside each bridge |
| Fingers, bridge 4.235 um | 0.032 at tt, 0.028 at slow_cold, 0.041 at fast_hot | | present design |
