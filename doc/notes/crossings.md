# Crossings of process, temperature, supply and passives

The specification's corners tie slow devices to cold, low supply and wcs passives (slow_cold), and fast devices to hot, high supply and bcs passives (fast_hot). Each block's shortest bench was also run once at four crossings that its ranges allow. These runs are made by hand and are not part of CI.

| Crossing | Devices | Passives (res, cap, hbt) | Temperature | Supply |
| --- | --- | --- | --- | --- |
| slow and cold | ss | wcs | -20 C | 1.08 V |
| fast and hot at low supply | ff | bcs | 85 C | 1.08 V |
| fast devices, wcs passives | ff | wcs | 85 C | 1.32 V |
| slow devices, bcs passives | ss | bcs | -20 C | 1.08 V |

The last two keep the temperature and supply of the corner whose devices they share, so that only the passives cross.

## Configuration

benches/crossings.toml includes signoff/shale_split.toml and adds the three crossings that are not corners of the specification (ff_low for fast and hot at 1.08 V, ff_wcs and ss_bcs), so signoff supplies the kit, the corner's passives, temperature, supply, vref and vcm, and the cells to every bench. It lives outside signoff/, so CI's `signoff run` on signoff/*.toml does not pick it up. `make crossings` runs the short benches there at slow_cold and the three crossings, with five mismatch samples of comparator_trim at each:

    signoff sim benches/crossings.toml bit_driver sample_switch comparator_trim --corner slow_cold,ff_low,ff_wcs,ss_bcs --samples 5 -j 2

The unit decks benches/unit/bit_driver.sp and benches/unit/sample_switch.sp are plain-deck benches of signoff/shale_split.toml, with the rows driver_settle (833 ns) and sample_settle (2500 ns) at its three corners, so they hold no kit path, corner or supply of their own and simulate the extracted array. The top switch's unit deck joins them as a bench of its own.

`signoff sim benches/crossings.toml bit_driver sample_switch --corner slow_cold,ff_low,ff_wcs,ss_bcs -j 1` on 2026-12-26 (5.8 s in all), on the extracted array:

| Figure | Budget | slow and cold | fast and hot, 1.08 V | ff, wcs | ss, bcs |
| --- | --- | --- | --- | --- | --- |
| bit_driver `settle_ns` | 833 | 200.6 | 26.9 | 24.4 | 172.6 |
| bit_driver `settle_error_uv` | | 0.005 | 3.80 | 2.39 | 0.005 |
| sample_switch `settle_ns` | 2500 | 984.1 | 76.8 | 65.0 | 815.1 |
| sample_switch `track_error_uv` | | 0.050 | 0.28 | 0.85 | 0.013 |
| sample_switch `leak_fa` | | 668 | 4.93e6 | 3.61e6 | 668 |

The slow settling of a plate from vref back to vcm, 200.6 ns at slow and cold against 155.8 ns on the schematic array below, is the extracted array's own load. Every figure stays within its budget.

`signoff sim benches/crossings.toml comparator_trim --corner ss_bcs --samples 5 -j 1` on 2026-12-26 (195 s) repeats the miss of the runs by hand below from the configuration: sample 4 stopped with a search decision unresolved at its read, and samples 1, 2, 3, 5 and the nominal run met offset_trimmed (at most 0.258 mV), with trim_range 8.23 mV and trim_carry 0.258 mV on nominal devices. The other crossings of comparator_trim were not run again from the configuration.

The driven searches of comparator_trim then moved to a 455 ns clock with a 380 ns high phase, read 365 ns after the rising edge, and a decision that is unresolved there keeps the clock high for one more period and is read again 825 ns after the edge, no earlier than the controller reads it (note "Trimmed offset with floating top nodes" for the bench). `signoff sim benches/crossings.toml comparator_trim --corner ss_bcs --samples 5 -j 2` on 2026-12-26 (197 s, 336 core-seconds), with the seventh trim bit and the resized trim units, completed the nominal run and all five samples. offset_trimmed was met on every sample (worst 0.414 mV at the input, sample 4), offset_untrimmed at most 3.61 mV, and on nominal devices the range was 9.15 mV, the step 0.290 mV and the carry 0.289 mV at the pins. No completed run needed the late read. On nominal devices the driven deck took 28.6 to 32.0 core-seconds at slow_cold and fast_hot with the 300 ns clock and 33.1 (slow_cold) and 29.3 (fast_hot) with the new one, and the floating deck, which already read at the controller's time, 12.9 to 14.1 before and 14.4 to 14.7 after (each deck rerun alone with ngspice from the bench's run folder, 2026-12-26). Four runs stopped with "timestep too small" on their first solver setting and took their figures from a later one (nominal and sample 4 from setting 2, sample 1 from setting 3). The range row with margin applies at slow_cold only, and at ss_bcs the range is 0.5 % short of its 9.2 mV.

The searches then went back to a 300 ns clock with a 225 ns high phase for the kept comparator, and a decision unresolved at the early read keeps the clock high until 813 ns after the rising edge, when the controller reads it (note "Comparator decisions in ngspice"). With the kept comparator (24u/0.45u pair, ia and ib held after the decision) and the trim units of bit 0's 3.02 fF shunt, `signoff sim benches/crossings.toml comparator_trim --corner ss_bcs --samples 5 -j 3` on 2026-12-26 (144 s, 391 core-seconds) completed the nominal run and all five samples, two of them on a later solver setting. offset_trimmed was at most 0.305 mV at the input, offset_untrimmed at most 2.20 mV, and on nominal devices the range was 9.39 mV, the step 0.298 mV and the carry 0.289 mV at the pins, with decisions of 110 to 115 ns. The other crossings of comparator_trim were not run again with this comparator.

## Earlier runs by hand

The runs below, of 2026-12-25, came before that configuration. The unit decks then carried their corner in their `.lib`, `.temp` and `.param vdd` lines, and a copy of each was edited for each crossing and run with ngspice in batch mode, with the kit's OSDI modules loaded from a `.spiceinit`. Every run completed with no ngspice error.

comparator_trim ran through signoff over samples 1 to 5 and its nominal run. The slow and cold crossing is the slow_cold corner itself, where all 20 samples ran. The fast and hot crossing at low supply is fast_hot with `--at vdd=1.08`. The two crossings of passives ran from a configuration kept outside the project, which included signoff/shale_split.toml and added the corners ss_bcs and ff_wcs of the table above, as benches/crossings.toml now does.

## Unit decks

Runs of 2026-12-25. The budgets are those of the architecture: a plate settles to 0.2 mV within the 833 ns half cycle, the input within the 2.5 us of tracking, and the floating top nodes droop by less than 0.49 mV (0.25 LSB at the input).

| Figure | Budget | slow and cold | fast and hot, 1.08 V | ff, wcs | ss, bcs |
| --- | --- | --- | --- | --- | --- |
| bit_driver `settle_ns` | 833 | 155.8 | 20.7 | 19.7 | 125.8 |
| bit_driver `settle_error_uv` | | 0.005 | 3.80 | 2.39 | 0.005 |
| sample_switch `settle_ns` | 2500 | 992.3 | 71.2 | 60.5 | 815.6 |
| sample_switch `track_error_uv` | | 0.018 | 0.28 | 0.85 | 0.012 |
| sample_switch `leak_fa` | | 668 | 4.93e6 | 3.61e6 | 668 |
| top_switch `droop_mv` | 0.49 | 0.007 | 0.284 | 0.314 | 0.002 |
| top_switch `settle_ns` | 2500 | 1802 | 125 | 100 | 1490 |
| top_switch `injection_p_mv` | | -0.76 | -1.05 | -1.27 | -0.92 |

Every block stays within its budgets at every crossing. The sample switch's leakage across its open devices reaches 4.9 nA at ff and 85 C, but during a conversion its plate is held by its driver, so the leakage costs no charge on a floating node. The top switch's charge injection is nearly equal on both sides, so it is common mode.

## Comparator and trim arrays

Runs of 2026-12-25 with the bench's 300 ns search clock and its list of solver settings. Each crossing ran samples 1 to 5 and the nominal run, except slow and cold, which is the slow_cold corner over its 20 samples. The figures of ss with bcs passives come from the five runs that completed.

| Figure | slow and cold | fast and hot, 1.08 V | ff, wcs | ss, bcs |
| --- | --- | --- | --- | --- |
| Runs completed | 20 of 20 | 6 of 6 | 6 of 6 | 5 of 6 |
| `offset_trimmed_mv`, worst (limit 0.977) | 0.258 | 0.258 | 0.383 | 0.258 |
| `offset_untrimmed_mv`, worst | 2.37 | 2.28 | 2.23 | 0.80 |
| `trim_step_mv` | 0.272 to 0.273 | 0.377 to 0.383 | 0.401 to 0.407 | 0.261 |
| `trim_range_mv` (row trim_range at slow_cold: at least 8) | 8.56 to 8.60 | 11.88 to 12.05 | 12.63 to 12.83 | 8.22 to 8.24 |
| `carry_step_mv` | 0.242 to 0.305 | 0.180 to 0.352 | 0.195 to 0.398 | 0.242 to 0.258 |

The commands were:

    signoff sim signoff/shale_split.toml comparator_trim --corner slow_cold --samples 20 -j 2
    signoff sim signoff/shale_split.toml comparator_trim --corner fast_hot --at vdd=1.08 --samples 5 -j 1
    signoff sim CROSSINGS comparator_trim --corner ff_wcs --samples 5 -j 3
    signoff sim CROSSINGS comparator_trim --corner ss_bcs --samples 5 -j 1

with CROSSINGS the outside configuration of that day. One sample at fast and hot with 1.08 V and three at slow_cold took the second solver setting.

Miss: at ss with bcs passives, sample 4 left a search decision unresolved 210 ns after the clock edge, with the input within about 0.016 mV of its offset (note "Comparator decisions in ngspice"). The later reads above close it. At ff with wcs passives the trim step is 0.401 to 0.407 mV, just above the architecture's nominal step of 0.4 mV. The step budget serves the residual after the search, and there the largest carry step was 0.398 mV and the largest trimmed offset 0.383 mV.

## Split array

benches/sar_cdac_weights.py holds the extracted array and its four top switches. At slow_cold and fast_hot its capacitors already sit at the wcs and bcs corners, so the crossings add only the MOS corner of the top switches against the opposite capacitor corner. Both ran on 2026-12-25 through signoff from a configuration kept outside the project, which includes signoff/sar_cdac.toml and adds the corners ss_bcs and ff_wcs of the table above:

    signoff sim CROSSINGS_CDAC sar_cdac_weights --corner ss_bcs -j 1
    signoff sim CROSSINGS_CDAC sar_cdac_weights --corner ff_wcs -j 1

| Figure | Limit | ss, bcs | ff, wcs |
| --- | --- | --- | --- |
| `weight_error_lsb`, the row weight_error of signoff/sar_cdac.toml | 0.1 LSB | 0.041 | 0.028 |

The array meets its row at both crossings.
