# Planted fault in the trim array

The [[fault]] entry trim_msb_half_weight in signoff/shale_split.toml applies tests/faults/trim_msb_half_weight.patch. The patch gives bit 5 of the trim array the capacitors of bit 4, as if that block had been copied without being resized. Bit 5 then weighs 16 units instead of 32, so trim word 32 corrects less than word 31 and the trim is no longer monotonic across its carry.

## Item it fails

The fault is aimed at the row trim_carry (`carry_step_mv` at least 0, nominal devices, every corner), which costs three comparator_trim runs. Two other rows were considered:

- offset_trimmed still passes at nominal devices with the fault (0.29 to 0.41 mV), because the sign-only search still ends near a small offset. Only samples with a large offset would fail it, and a fault on that row reruns all 60 sampled runs.
- trim_range fell only from 8.59 mV to 7.99 mV at slow_cold against its limit of 8 mV. Each remaining unit moved the offset by about 25 % more than before (0.340 mV against 0.273 mV at slow_cold), which fits the smaller capacitance that the fault leaves on the integration node, so the range shrank by 7 % and not by the 25 % of the lost units. A catch by 0.008 mV is too narrow to rely on.

## Runs

`signoff run signoff/shale_split.toml --only faults -j 3` (2026-12-25, with the fault then aimed at trim_range) ran the faulted copy first and found trim_range at 7.992 mV, missed. Its clean reference run then started on every row of the specification, adc_dc included at three corners, and was stopped by hand before it finished, so that command gave no verdict.

The fault was then tried on a clone with the patch applied (`patch -p1 < tests/faults/trim_msb_half_weight.patch`, then `signoff sim signoff/shale_split.toml comparator_trim --samples 0 -j 1`, 2026-12-25), against the same command on the clean clone:

| Corner | carry_step_mv, clean | carry_step_mv, fault | trim_range_mv, fault |
| --- | --- | --- | --- |
| tt | 0.336 | -6.39 | 9.50 |
| slow_cold | 0.289 | -5.36 | 7.99 |
| fast_hot | 0.180 | -7.50 | 11.10 |

With the fault, trim_carry is missed at all three corners, and the clean run meets it and trim_range (8.585 mV at slow_cold).
