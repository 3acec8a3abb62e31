# Crossings of process, temperature, supply and passives

The specification's corners tie slow devices to cold, low supply and wcs passives (slow_cold), and fast devices to hot, high supply and bcs passives (fast_hot). Each block's shortest bench was also run once at four crossings that its ranges allow. These runs are made by hand and are not part of CI.

| Crossing | Devices | Passives (res, cap, hbt) | Temperature | Supply |
| --- | --- | --- | --- | --- |
| slow and cold | ss | wcs | -20 C | 1.08 V |
| fast and hot at low supply | ff | bcs | 85 C | 1.08 V |
| fast devices, wcs passives | ff | wcs | 85 C | 1.32 V |
| slow devices, bcs passives | ss | bcs | -20 C | 1.08 V |

The last two keep the temperature and supply of the corner whose devices they share, so that only the passives cross.

## Benches and how they were run

The unit decks in benches/unit (bit_driver, sample_switch and top_switch) carry their corner in their `.lib`, `.temp` and `.param vdd` lines. For each crossing a copy was made with those lines changed and the includes made absolute, and ngspice ran it in batch mode with one thread and the kit's OSDI modules loaded from a `.spiceinit` in the folder named by SPICE_USERINIT_DIR. For the fast and hot crossing at low supply of top_switch, for example:

    sed -e 's/mos_[a-z]*$/mos_ff/' -e 's/dio_[a-z]*$/dio_ff/' -e 's/\(res\|cap\|hbt\)_[a-z]*$/\1_bcs/' \
        -e 's/^\.temp .*/.temp 85/' -e 's/^\.param vdd=.*/.param vdd=1.08/' \
        -e "s#^\.include circuits/#.include $PWD/circuits/#" benches/unit/top_switch.sp > RUN/top_switch.sp
    cd RUN && SPICE_USERINIT_DIR=INIT ngspice -b top_switch.sp

Every run completed with no ngspice error.

comparator_trim ran through signoff over samples 1 to 5 and its nominal run. The slow and cold crossing is the slow_cold corner itself, where all 20 samples ran. The fast and hot crossing at low supply is fast_hot with `--at vdd=1.08`. The two crossings of passives need corners that the project's configuration does not hold, so they ran from a configuration kept outside the project, which includes signoff/shale_split.toml and adds two corners, ss_bcs and ff_wcs, as in the table above.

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
