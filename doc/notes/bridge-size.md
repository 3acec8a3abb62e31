# Bridge size from the extracted array

The bridge was first sized as Cb = (16 Cu + Cp_lsb) / 15 with an estimated Cp_lsb. Capacitance from the LSB node to the MSB node lies beside the bridge and adds to it, and capacitance from an LSB bottom plate to the MSB node bypasses it. So the bridge is now sized from the drawn array by measuring each bit's weight at the MSB top node.

## Measurement

benches/sar_cdac_weights.py simulates the extracted netlist at each corner, with the four top switches of circuits/top_switch.sp open on the top and LSB nodes, as in the converter. An AC run at 100 kHz drives one bottom-plate bus with 1 V while every other bus is held at vcm, and reads the real part of v(topp) and v(topn). Twenty runs cover the ten buses of each side.

The weights of bits 8 to 0 are scaled so that the whole array is 512 LSB (bits 8 to 0 and one more bit-0 step for the termination unit). Bit k is then due 2^k LSB, and the LSB segment (bits 3, 2 and 1 and twice bit 0) is due 16 LSB, one MSB unit. The scaling removes the gain error. The figure weight_error_lsb is the largest difference over bits 8 to 0 and the segment, on either side, and the row weight_error of signoff/sar_cdac.toml holds it to 0.1 LSB at every corner. The bench also prints every scaled weight (weight_p_8_lsb and so on) for the real-number model (R3-10), and the same figures for the differential weights, with a bit pair moved apart as in a conversion (weight_diff_8_lsb, weight_error_diff_lsb). No row judges these.

## Sizing

The segment's weight rises by about 0.52 LSB for each fF of bridge, and a cap_cmim 4 um long gains 6.08 fF for each um of width. The width was set from the segment error at tt, drawn again and measured, twice.

| Bridge | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| 4.405 um x 4 um (27.1 fF), the estimate of the schematic | 0.508 LSB, segment 16.51 LSB (p) and 16.48 LSB (n) | 0.505 LSB | 0.513 LSB |
| 4.25 um x 4 um | 0.055 LSB, segment 16.05 LSB (p) | | |
| 4.235 um x 4 um (26.1 fF) | 0.032 LSB, segment 16.01 LSB (p) and 15.98 LSB (n) | 0.028 LSB | 0.041 LSB |

The first row comes from `signoff sim signoff/sar_cdac.toml sar_cdac_weights -j 1 --corner tt,slow_cold,fast_hot` on a copy of the present layout with the old bridge, and the last from `signoff run signoff/sar_cdac.toml -j 1`, both of 2026-12-25. With the old bridge the segment was half an LSB heavy. The extraction puts 2.8 fF of wiring between the LSB and MSB nodes (the balancing fingers of the note "Drawn split array" and the bridge's own stub), which the estimate left out, and about 39 fF between the LSB node and vss, the substrate and the held buses, where the estimate had 11.6 fF besides the top switches. The first outweighs the second by about 1 fF of bridge.

Weights of the p side with the 4.235 um bridge at tt, in LSB after scaling (`signoff run signoff/sar_cdac.toml -j 1`, 2026-12-25):

| Bit | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | segment |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Error | -0.032 | 0.011 | 0.019 | 0.004 | -0.011 | -0.016 | -0.005 | -0.001 | 0.016 | 0.009 |

The n side stays within 0.025 LSB at tt and the differential weights within 0.036 LSB. At tt and fast_hot the largest error is on bit 8, whose sixteen units carry 0.372 fF each of wiring to their top node against 0.377 to 0.382 fF for bits 7 to 5 (0.357 fF for bit 4 and 0.385 fF for the sampling unit). At slow_cold it is on the segment of the n side.

After any change to the array's drawing or to the top switch, the bridge is set again the same way. The bench's short tests (tests/test_sar_cdac_weights.py) check the scaling on known weights and that a missing, garbled or unfinished output fails.
