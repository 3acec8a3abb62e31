# Simulation time of the whole circuit

The synthesised controller holds 316 kit cells with 3506 MOSFETs (`make synth`). ngspice spends about 0.11 to 0.14 s on each time point of the controller alone at tt, and about 227 points a microsecond.

| Run | Controller | Simulated | Wall time |
| --- | --- | --- | --- |
| `benches/adc_dc.py --slice 10e-6` at tt | transistors | 10 us of the whole circuit | 421 s |
| adc_dc conversions deck at tt, first comparator, abstol 1 pA | d_cosim | 272.5 us | 1137 s |
| adc_dc conversions deck at slow_cold, first comparator, abstol 1 pA | d_cosim | 272.5 us | 1239 s |
| adc_dc conversions deck at slow_cold, present comparator, abstol 1 pA | d_cosim | 272.5 us | 1191 s |
| adc_dc conversions deck at fast_hot, present comparator, abstol 1 pA | d_cosim | 272.5 us | 1087 s |
| adc_dc conversions deck at slow_cold, present comparator, KLU at 100 pA, 2026-12-25 | d_cosim | 272.5 us | 1090 s |
| adc_dc conversions deck at tt, extracted array, `signoff sim signoff/shale_split.toml adc_dc --corner tt`, 2026-12-25 | d_cosim | 272.5 us | 2326 s |
| adc_dc conversions deck at tt, schematic array, DC points at code centres, KLU at 100 pA, 2026-12-25, with other simulations on every core | d_cosim | 272.5 us | 2275 s |

With the extracted array (about 300 coupling capacitors, and five dummy units on each MSB node) the conversions deck at tt took 2326 s against 1137 s before. The first 30 us of that deck, run side by side with ngspice on 2026-12-25, took 249 s with the extracted array and 220 s with the present schematic array, so the extraction costs about 13 % and most of the rest came from the machine's load at the time.

At 42 s a microsecond, the 272.5 us of reset, calibration and eight conversions would take more than three hours at one corner with the controller on transistors, against 15 minutes. So adc_dc runs the controller's gates in Icarus through d_cosim for the DC points, while the kit buffers that drive the analog blocks stay on transistors. The power deck keeps the controller on transistors over reset, calibration and two conversions (144 us). At the 42 s a microsecond of the first slice that would have taken close to two hours, but with the present comparator and the settings that let the whole circuit run (KLU at an abstol of 100 pA, trtol 1 for the gates, supplies ramped from zero), it is far slower:

| Run, tt, 2026-12-25 | Controller | Simulated | Wall time |
| --- | --- | --- | --- |
| adc_dc power deck, `signoff sim signoff/shale_split.toml adc_dc --corner tt -D power=yes -j 2` | transistors | 144 us asked | stopped unfinished by the bench's limit of 150 minutes |
| `benches/adc_dc.py --slice 5e-6`, same deck settings | transistors | 5 us asked | not finished after 31 minutes, when it was stopped: more than 370 s a microsecond, so 144 us would take more than 14 hours if the rest ran at the same pace (the first 5 us hold the power-up from zero, which may be the slow part) |

Power now comes from two decks that run side by side at tt, the conversions deck and the controller alone on transistors (note "Power of the converter"), and the whole circuit with the controller on transistors runs only in the one-time check of `make split-check`. With the smaller controller (2720 MOSFETs), an operating point with reset asserted in place of the ramp, and ngspice's default trtol, that whole circuit ran at about 18 s a microsecond:

| Run, tt, 2026-12-25 | Controller | Simulated | Wall time |
| --- | --- | --- | --- |
| whole circuit from adc_dc's deck, operating point with reset asserted, trtol 7, KLU at 100 pA, clock source straight on the clock buffer | transistors | 3.4 us | 88 s, of which about 25 s read the netlist |
| controller deck alone, 10 MHz calibration, kit buffers as loads on their own supply | transistors | 50.1 us | 2196 s |
| conversions deck, as in adc_dc | d_cosim | 272.5 us | more than 1720 s, stopped unfinished to free a core |

Each time above was measured once on this machine's 8 cores with other simulations running beside it, so it is a guide and not a bound.

## One conversions deck a corner

The two decks of four points each simulated reset and calibration twice at every corner (385 us of transient in all against 272.5 us for one deck), so adc_dc went back to one deck of all eight points (design review R4-7). With the breakpoints around each decision the one deck takes about 18 minutes, within the 30 minutes that one run may take. The points are ordered so that the full-scale pair (codes 31 and 992) is converted back to back, after four other points (design review R4-1). Beside the deck one more ngspice runs at a time: at tt the controller deck for power and then the model's block runs, elsewhere the block runs alone.

| Run | Corner | Deck | Wall time | Processor time of the bench |
| --- | --- | --- | --- | --- |
| `signoff sim signoff/shale_split.toml adc_dc --corner fast_hot -j 1`, 2026-12-25, before the model bent its gain | fast_hot | one deck, first setting, 1051 s | 1053 s | 18.0 core-minutes |
| `signoff sim signoff/shale_split.toml adc_dc --corner tt -j 1`, 2026-12-26 | tt | one deck, first setting, 1202 s, beside the controller deck (1127 s) and then the block runs | 1204 s | 38.6 core-minutes |
| `signoff sim signoff/shale_split.toml adc_dc --corner fast_hot -j 1`, 2026-12-26 | fast_hot | one deck, first setting, 1249 s | 1251 s | 21.3 core-minutes |
| `signoff sim signoff/shale_split.toml adc_dc --corner slow_cold -j 1`, 2026-12-26 | slow_cold | one deck, first setting, 1048 s | 1050 s | 18.0 core-minutes |

## Cost of CI

CI must stay within 200 core-minutes (design review R4-7). The review's clean-clone run cost 317 core-minutes: six conversions decks of about 16 each, the controller deck about 32, and about 60 runs each of the model bench, of comparator_trim and of the model bench under the planted fault on inl. Each figure below is the user and system time of one `signoff sim` of one bench at one corner, measured with /usr/bin/time on 2026-12-25 and 2026-12-26 beside other simulations on the machine, so it is a guide.

| Bench or fault | Runs in CI | Before, a run | After, a run | Before, in CI | After, in CI |
| --- | --- | --- | --- | --- | --- |
| adc_dc conversions decks | 3 corners | two decks of about 16 core-minutes (review) | one deck, 18.0 to 21.3 core-minutes with the block runs | about 96 | about 59 |
| adc_dc controller deck | tt | about 32 core-minutes (review) | 18.7 core-minutes (1122 s of analysis, unchanged deck) | about 32 | about 19 |
| model | 20 samples at 3 corners | 38.5 core-seconds at tt (`--samples 2`, 77 s for two runs) | 38.1 core-seconds at tt (`--samples 20 --seed 7`, 801 s for 21 runs), 32.6 at fast_hot, 43 at slow_cold | about 38 at tt rates | about 38 at tt rates |
| fault top_switch_wide_nmos | was 60 model runs (row inl), now 1 (row inl_nominal) | as the model | as the model | about 38 | under 1 |
| comparator_trim | 20 samples at 3 corners, and the nominal run | 26.6 core-seconds at tt (`--samples 2`, 80 s for three runs) | unchanged | about 27 at tt rates | unchanged |
| bit_driver, sample_switch unit decks | 3 corners each | not in CI | a few core-seconds | 0 | under 1 |

Summed at these rates, the cuts take about 87 core-minutes off the review's 317: about 37 from the conversions decks, 13 from the controller deck (partly the machine's load at the review) and 37 from the fault. That leaves about 230 core-minutes, still above the 200 of the architecture. The largest single run left is the controller deck (about 19 core-minutes, of which the calibration at 10 MHz is about two thirds of its clock edges), and the largest bench comparator_trim with the model bench. A controller deck that starts from the state after calibration (node sets on each flop's storage nodes, taken from a gate-level simulation of the same comparator pattern) would save about 12 more; three of the 52 flops drive nets without a name in the synthesised netlist, so their state can't yet be matched to the RTL.

The whole of CI was then timed on a clean clone with the comparator's floating deck, top_short and the wire loads in place, each run as `git clone . ../clean-ci && cd ../clean-ci && HOME=$(mktemp -d) CI=true bash .ci/run` on this machine's 8 cores with nothing else running. .ci/run prints both figures.

| Run, 2026-12-26 | Wall time | Processor time | Spec phase of shale_split | Faults |
| --- | --- | --- | --- | --- |
| first clean clone of the merged design | 2029 s | 195.5 core-minutes | 1843 s | 138 s |
| second clean clone, with the model's route loads, on a slower machine (the same conversions deck took about 33 minutes against 23) | 2550 s | 227.3 core-minutes | 2343 s | 163 s |
| third clean clone, commit 40e5f83, the log check of the block runs mended | 2331 s | 219.5 core-minutes | 2130 s | 144 s |
| clean clone of commit c239075: the kept comparator, the trim resized, the decision window back to 210 ns with a 25 ns ceiling, comparator_trim without its driven search | 1612 s | 158.4 core-minutes | 1392 s | 176 s |
| clean clone of commit c8b0da0: the log check of comparator_trim mended for the two slow_cold samples that the run before failed | 1707 s | 162.5 core-minutes | 1458 s | 210 s |
| clean clone of commit b3c625f: the same decks, with the benches' latch read and input-gain term shared | 1911 s | 182.5 core-minutes | 1665 s | 197 s |

The last two runs simulate the same decks, every deck on the same solver setting, yet the conversions decks took 1341 to 1368 s in the last against about 1200 s before, and the wall time went from 1707 s to 1911 s, over the 30 minutes. signoff starts the conversions decks about five minutes after the model and comparator_trim samples, so they end the spec phase, and the machine's speed decides whether CI stays within 30 minutes. The 200 core-minutes held in every run. The cut that would give the wall time its margin is on the conversions decks themselves, which were not cut further here.

The runs differ by up to 16 % with the same decks, so the machine's speed moves the figure by about as much as the margin. The 200 core-minutes are met in the first run and missed in the other two, and the wall time is 4 to 13 minutes over the 30 minutes aimed at, so the cost of CI is still open. signoff starts the model and comparator_trim samples before adc_dc (the model's first samples at 01:48 and the conversions decks at 01:54 in the first run), and the three conversions decks then run for about 23 minutes on a loaded machine, so they set the end of the spec phase. Starting adc_dc first is not a setting of signoff. The cut that remains is the controller deck from the state after calibration, above, and a shorter conversions deck.

The model bench costs about what it did. Its block runs no longer search the offset at trim word 63 (a check figure only, 8 of 35 comparator cycles, about 5 core-seconds), which pays for the AC runs of the loaded array at seven top-node differences and for a droop deck that now holds the whole extracted array and all four top switches. At tt two runs took 31.4 core-seconds each before the runs at held-apart top nodes were added. The planted top-switch fault is caught by a row of its own on the model's INL at tt on nominal devices (inl_nominal, same limit as inl), one model run instead of the 60 of the row inl.

## Time points of the conversions deck

Each time point of the conversions deck costs about the same, about 7 ms at tt (152946 points in 1090 s), so the deck's time follows its count of points. Before the change below a 1.667 us cycle held about 940 points at every corner, counted from the deck's output after the first 3 us (`signoff sim signoff/shale_split.toml adc_dc --corner C -j 1`, 2026-12-26, C each of tt, slow_cold and fast_hot):

| Part of the cycle, from the clock's fall | Points a cycle |
| --- | --- |
| 0 to 10 ns, the fall | 127 to 138 |
| 10 to 170 ns, breakpoints every 2 ns | 454 to 457 |
| 170 to 833 ns | 72 |
| 833 to 843 ns, the rise | 183 to 186 |
| 843 ns to the next fall | 90 to 96 |

After a breakpoint ngspice cuts its next step to a tenth of the smaller of its last step and the time to the next breakpoint, and a step can at most double from one point to the next. So each 2 ns of the window cost about 4.4 points, against one point each 10 ns at the step ceiling, and the window held half of all points while the decisions in it took under a quarter of them. The quiet parts of the cycle ran at the 10 ns ceiling. The two clock edges, where the kit buffers, the drivers and the comparator's clock switch, hold a third of the points and were left as they are.

Copies of the slow_cold deck stopped at 30 us (reset and 17 calibration cycles), with only the breakpoint source and the tran line changed, ran with ngspice in batch mode on 2026-12-26, two at a time:

| Window | Spacing | Ceiling | Points a cycle | Steps in the window | Wall time |
| --- | --- | --- | --- | --- | --- |
| 10 to 170 ns, the deck as it was | 2 ns | 10 ns | 879 | 1.0 ns at the 99th percentile | 99 s |
| 10 to 300 ns | 4 ns | 50 ns | 738 | 2.3 ns at the 99th percentile | 92 s |
| 10 to 350 ns | 6 ns | 50 ns | 670 | at most 3.2 ns | 89 s |
| 10 to 350 ns, a sine of 8.8 MHz on its own 1 pF in place of breakpoints | none | 50 ns | 606 | at most 5.7 ns | 91 s |

The deck now takes breakpoints every 4 ns from 10 ns to 350 ns after each fall and a 50 ns ceiling (`WINDOW`, `WINDOW_STEP` and `CEILING` in benches/adc_dc.py). The window holds the slower comparator's decisions (about 250 ns at slow_cold) with the margin that 170 ns gave the 121 ns of the first comparator, and the 4 ns spacing keeps the steps in it near the 2 ns of the note "Comparator decisions in ngspice". The 6 ns spacing and the sine cost fewer points but let steps of 3 to 6 ns into the decisions, where ngspice stopped the decks before, and neither was run over a whole deck. With the present comparator the cut is small, because the window grew by 180 ns. A 2 ns window grown to 350 ns, as the slower comparator would have needed, would hold about 1260 points a cycle against about 850.

## Cost cuts for the slower comparator

Each bench below was run once before and once after at each corner named, as `signoff sim signoff/shale_split.toml BENCH --corner C -j 1` with its processor time taken by /usr/bin/time (user and system), on 2026-12-26 with two such runs at a time and other simulations on the machine. The runs before are of commit 145964f.

| Bench, corner | Before | After | Figures |
| --- | --- | --- | --- |
| adc_dc, tt | conversions deck 1090 s, 940 points a cycle; controller deck 970 s; bench 34.7 core-minutes | conversions deck 1065 s, 849 points a cycle; controller deck 583 s with ngspice alone (see below) | codes equal, residues within 0.0018 LSB; power_uw 1.0153 and 1.0176 |
| adc_dc, slow_cold | conversions deck 1091 s, 932 points a cycle; bench 18.7 core-minutes | conversions deck 1040 s, 846 points a cycle; bench 17.8 core-minutes | codes equal, residues within 0.0021 LSB, residue_difference_lsb 0.0894 and 0.0900 |
| adc_dc, fast_hot | conversions deck 1084 s, 941 points a cycle; bench 18.6 core-minutes | conversions deck 1068 s, 852 points a cycle; bench 18.2 core-minutes | codes equal, residues within 0.0020 LSB, residue_difference_lsb 0.0637 and 0.0621 |
| model, fast_hot, `--samples 2` | 100.8 s for three runs, 33.6 core-seconds a run | 90.5 s, 30.2 core-seconds a run | every printed figure equal on the nominal run and samples 1 and 2 |

Residues are the top-node differences before each decision of every point, referred to the input, compared between the two runs of a corner. The model's parameters are equal except the input gain at held-apart top nodes (`gain_ratio_N`), within 1.6e-6 of its value, because the loaded-array deck now drives all msb plates of a side in one ac run at each difference (two runs in place of twelve, 34 analyses in place of 94) and ngspice prints each gain to six digits.

The controller deck now calibrates at ngspice's default reltol (note "Power of the converter"). In the run after at tt the deck stopped at the switch of tolerances and did not resume, because its stop condition still held, and the bench failed on its power row. The deck that the mended bench writes was then run with ngspice in batch mode in the same run folder (2026-12-26): 583 s and 7179 time points against 970 s and 10939, of which calibration 3186 against 6807. The bench's power function on that deck and the conversions deck after gave power_uw = 1.0176 (0.4189 uW analog blocks and buffers, 0.5988 uW controller) against 1.0153 (0.4186 and 0.5967) before, 0.23 % apart. The whole bench at tt with the mended deck was not run again.

At the rates above the cuts take about 12 core-minutes off CI: about 6.5 from the controller deck, about 3.5 from the 61 model runs, and about 2 from the three conversions decks with the present comparator. That brings the third clean clone's 219.5 core-minutes to about 207, still above the 200 of the architecture and well above the 165 aimed at, before the cut of comparator_trim. The slower comparator adds to the conversions decks, where its longer decisions cost points that no window can save.

## Cuts kept

The 12u/0.9u pair of the third droop attempt was not kept, so the conversions deck's window of breakpoints ends at 210 ns after each clock fall again, every 4 ns, which covers the kept comparator's decisions (about 120 ns at slow_cold) and the hold of ia and ib after them. The 50 ns ceiling stopped the first solver setting at slow_cold with "timestep too small" at vref, at the last decision of a conversion (`signoff sim signoff/shale_split.toml adc_dc --corner slow_cold -j 1`, 2026-12-26), and the second setting then ran the whole deck again. Copies of the three corners' decks with a ceiling of 10 ns and of 25 ns, run with ngspice side by side, completed on the first setting at every corner in 1141 to 1165 s and 1070 to 1102 s of processor time, so the ceiling is 25 ns. comparator_trim's driven deck no longer searches the trim word on its own (13 of its 48 decisions). With these, the clean clone of commit c239075 above cost 158.4 core-minutes and 1612 s.

## Conversions deck in two halves

With the extracted array the one conversions deck took 2326 s at tt, more than the 30 minutes that one run may take in CI. The eight DC points now run in two decks side by side, each with its own reset and calibration and four of the points, one of the full-scale pair in each (`HALVES` in benches/adc_dc.py). Each deck simulates 192.5 us against 272.5 us before, and the two together cost more processor time than the one deck, since the calibration runs twice. The controller deck for power runs beside them at tt.

Runs of 2026-12-25 (`signoff sim signoff/shale_split.toml adc_dc --corner C`, the three corners started together, with four to six other ngspice runs on the 8 cores), before the decks had the breakpoints around the comparator's decisions (note "Comparator decisions in ngspice"):

| Corner | Deck | Setting | Wall time |
| --- | --- | --- | --- |
| fast_hot | a | 1 | 726 s |
| fast_hot | b | 1 | 753 s |
| slow_cold | a | 1 | 804 s |
| slow_cold | b | 1, stopped at 46.78 us | 185 s |
| slow_cold | b | 2 | 795 s |
| tt | a | 1, stopped at 190.04 us | 762 s |
| tt | a | 2, stopped at 191.72 us | 795 s |
| tt | a | Sparse 1 pA, the third setting of the list the bench then had | 818 s |
| tt | b | 1 | 774 s |
| tt | controller deck | | 1121 s |

The bench took 755 s at fast_hot, 983 s at slow_cold and 2377 s at tt, where deck a ran three times. A deck that ngspice stops numerically is run again from its start with the next solver setting, so each rerun costs up to a whole deck.

With the breakpoints, the same command at the three corners started together (2026-12-25, seven ngspice runs on the 8 cores) completed every deck on its first setting:

| Corner | Deck a | Deck b | Controller deck | Bench |
| --- | --- | --- | --- | --- |
| tt | 899 s | 920 s | 1054 s | 1055 s |
| slow_cold | 922 s | 909 s | | 923 s |
| fast_hot | 897 s | 890 s | | 898 s |

So no ngspice run of adc_dc takes more than about 18 minutes. A bench with a rerun takes the time of one more deck, and the bench's limit in signoff/shale_split.toml allows three decks in a row; a bench that needs a rerun of a deck that stops late can run past 30 minutes.
