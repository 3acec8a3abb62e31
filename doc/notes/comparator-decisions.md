# Comparator decisions in ngspice

These failures were met while the comparator and benches/comparator_trim.py were brought up. Each figure comes from comparator_trim runs on the schematic.

## SR latch loaded by its own state

The decisions followed the previous result instead of the input, and the offset search was not monotonic. The SR output latch loaded the two latch nodes unequally, depending on the state it held, and each run started from the last state. The SR latch now hangs on inverters, so both latch nodes see the same load in either state.

## Latch frozen at mid-rail by an early tail cut

The tail was first cut from the raw latch nodes. It froze ia and ib near 0.45 V, and both latch nodes then sat at about 0.58 V for 750 ns and drew 33 uA (a false 32 pJ a decision). The cut now comes from the buffered set inputs, whose buffers switch only well below mid-rail.

## Offset that moved with the time step

At tt seed 1 the measured offset moved by about 1 mV between a 10 ns and a 2 ns step. With ngspice's default trtol of 7 the step control let the integration run too coarse. With trtol 1, 2 or 3 every step from 0.2 ns to 10 ns gave the same offset within one 0.016 mV bin, so the bench sets trtol 2. The whole-circuit decks run with trtol 1, because ngspice forces it when XSPICE devices are present. Convergence of the offset with the step was shown at tt only.

## Energy inflated by a metastable operating point

The operating point left the SR latch at about 0.6 V, and its crowbar current in the reset phase counted in every energy figure. Energy is now integrated over one whole 1.667 us cycle that follows a decision of the opposite sign.

## Latch held at its balanced point

At fast_hot seed 1 and tt seed 2 the latch nodes stayed near 0.58 V for the whole evaluate phase while ia and ib ran to vdd, so the SR latch kept the previous decision. Gear integration with steps much longer than the latch's regeneration time constant damps the unstable mode, and a latch that starts to regenerate gradually as ia and ib rise gets exactly such steps. The bench now checks that the latch nodes resolved and agree with the output, and fails otherwise. A dynamic detector was added that switches the latch foot on with a sharp edge once ia or ib passes its threshold, so ngspice takes short steps when regeneration starts. Its first version held a node low against its precharge and drew 100 uA in reset, which a clocked NMOS in series with the snap device removed.

## Decision unresolved near the offset

At ss devices with bcs capacitors, -20 C and 1.08 V (the crossing in the note "Crossings of process, temperature, supply and passives"), sample 4 failed with an unresolved latch at the last halving of the offset search with trim word 0, where the input lay within about 0.016 mV of the offset. The searches evaluate for 225 ns of a 300 ns clock and read the decision 15 ns before the clock falls. So close to the offset the latch regenerates from almost nothing and took longer than that. The system gives the comparator 828 ns.

Attempt 1 gave the searches the system's 828 ns of evaluation with the same 65 ns reset. Sample 4 then completed (trimmed offset 0.180 mV, every search result equal to the short clock's within one 0.016 mV bin, 83 s against 73 s). Over the 20 slow_cold samples, however, setting 1 of the solver list (see below) stopped 9 samples numerically, and sample 14 stopped with all three settings (at 11.90 us, 24.37 us and 42.62 us, at the latch decision or the clock's fall). The bench went back to the 300 ns clock, and the case stays open in signoff/pending under crossings.

## Timestep too small at fast edges

Some runs stopped with "timestep too small" at a fast edge. In the sweep with the first detector, 16 of 60 comparator_trim runs stopped this way, and the whole-circuit transient at fast_hot with the first comparator stopped 26 ns after a decision on a 1 mV input. Changes of abstol, vntol, gmin, rshunt, itl4, maxord, method=trap, a 2 ns step ceiling and a keeper only moved the failure to another time or sample.

The latch nodes, sa, sb and the latch foot are now held at vdd or ground in reset instead of floating, and the detector's armed node has a weak keeper. With these, comparator_trim at abstol 10 pA completed 20 of 20 runs at tt and at fast_hot and 17 of 20 at slow_cold (samples 8, 13 and 15 stopped).

The cause was traced in slow_cold sample 8, which stops at 9.88187 us on the fall of the bench clock while the comparator is idle. A library preloaded into ngspice reported every PSP103 evaluation with out-of-range terminal voltages. At the first attempt after the last accepted point (a 1.94 ns step), the first Newton iteration put the clock buffer's internal node at 2.14 V, the second put clk at -5.4 V, and later iterations reached gate voltages of about 1e7 V, where the model returns NaN. The PSP103 models are OSDI modules without voltage limiting, so nothing stops such a run-away. ngspice then retries with shorter steps down to 1.25e-20 s, but with the Sparse 1.3 solver every retry starts from a solution that is NaN, so none can succeed. The node named in the message (inp) is only the first free node of the matrix. Sample 13 fails the same way, and neither itl4 nor the induced gate noise of the model changes it.

With KLU (`.option klu`) samples 8, 13 and 15 completed at 10 pA, with the same offsets to the last printed digit as at 1 nA, but the whole sweep at slow_cold (2026-12-25) then stopped in 6 of 20 samples (6, 7, 11, 12, 16 and 20) while fast_hot completed 20 of 20 with the Sparse figures. Three more settings were run over the 20 slow_cold samples: Sparse with a 1 ns step ceiling stopped in 2 (13 and 14), KLU with a 1 ns step ceiling in 1 (sample 4), and Sparse with trtol=1 in 7. Which samples stop changes with every setting, as a numerical run-away would, and no setting completed all 20. No sample stopped with both Sparse and KLU, however, so a stopped sample is now run again with the next setting (see below).

The whole circuit stops in the same way. With Sparse at the default abstol of 1 pA the conversions stopped at tt 27 ns after a comparator decision at 225.027 us, and completed at slow_cold (0 LSB) and fast_hot (1 LSB). At 100 pA they completed at tt (1 LSB) and fast_hot (1 LSB) and stopped at slow_cold at 213.438 us. With KLU at 1 nA they stopped at tt at 70.05 us. With KLU at 100 pA they completed at all three corners (2026-12-25: tt 1 LSB, slow_cold 0 LSB, fast_hot 1 LSB, 60 calibration cycles at each), so adc_dc starts with KLU at 100 pA. A change of circuit or of the DC points can move a run-away onto any setting, so the conversions deck falls back in the same way as comparator_trim.

## Reruns with the next solver setting

A run that ngspice stops with "timestep too small", and only such a run, is repeated with the next setting of a fixed list, four settings for comparator_trim and three for the conversions deck. Every other failure fails the run at once, with no rerun: an unresolved decision, a search at its bound, a missing or unreadable result, and any other ngspice error. The bench prints `solver_setting` (the place in the list) beside its figures, and comparator_trim `solver_setting_floating` for its floating deck (note "Trimmed offset with floating top nodes"), and its log names the setting that gave them and the log of each stopped attempt.

| Setting | comparator_trim | adc_dc conversions deck |
| --- | --- | --- |
| 1 | Sparse, trtol 2, abstol 10 pA | KLU, abstol 1 pA |
| 2 | KLU, trtol 2, abstol 10 pA | KLU, abstol 100 pA |
| 3 | KLU, trtol 2, abstol 10 pA, 1 ns step ceiling | Sparse, abstol 100 pA, 0.1 fF from every node to ground (`cshunt=1e-16`) |
| 4 | Sparse, trtol 2, abstol 10 pA, 0.1 fF from every node to ground (`cshunt=1e-16`) | |

With the 300 ns search clock the comparator's first two settings never stopped on the same sample in the slow_cold sweeps of the section above. The conversions deck's list was changed after the deck was split in two (section "Conversions deck in two halves" below); its first list was KLU at 100 pA, Sparse at 100 pA and Sparse at 1 pA.

At slow_cold (`signoff sim signoff/shale_split.toml comparator_trim --corner slow_cold --samples 20 -j 2`, 2026-12-25), samples 8, 13 and 15 stopped with setting 1, sample 8 again at 9.88187 us, and all three completed with setting 2. All 20 samples met offset_trimmed, the worst at 0.258 mV (sample 17). At tt and fast_hot (the same command with `--corner tt` and `--corner fast_hot`, 2026-12-25) all 20 samples completed with setting 1, the worst trimmed offsets 0.289 mV (tt sample 18) and 0.336 mV (fast_hot sample 2).


Each setting was also run alone over the 20 samples at tt (`signoff sim signoff/shale_split.toml comparator_trim --corner tt --samples 20 -j 2 -D hold=--setting=NAME`, 2026-12-25, with NAME klu and klu_ceiling; setting 1 is the run above, where every sample completed with it). Setting 3 stopped sample 16 with "timestep too small" at 13.48 us, so 19 samples completed with all three. On those 19:

| Figure | Setting 2 against setting 1 | Setting 3 against setting 1 |
| --- | --- | --- |
| `offset_trimmed_mv`, `trim_word` | equal on every sample | equal on every sample |
| `offset_untrimmed_mv`, `carry_step_mv` | equal on every sample | equal on 13, one search bin (0.0156 mV) apart on 6 |
| `trim_range_mv`, `trim_step_mv` | equal on every sample | equal on 10, one bin apart at an end of the range on 9 (at most 0.016 mV and 0.0005 mV) |
| `energy_pj` | within 0.0041 pJ (1.3 %) | within 0.0018 pJ |
| `decision_ns` | within 0.028 ns | within 0.020 ns |

The searches find each offset to one bin, and the step ceiling of setting 3 moves the last halving of some searches by one bin, as the time step did in the section "Offset that moved with the time step". The trimmed offset, which offset_trimmed judges over the samples, is the same with every setting. The nominal rows trim_range and trim_carry can move by one bin under setting 3.

## Conversions deck in two halves

Once the eight DC points ran in two decks side by side (note "Simulation time of the whole circuit"), the conversions decks stopped numerically more often than the one deck had. Every run below is a deck of adc_dc at one corner on 2026-12-25, with the extracted array. The bench's own runs are `signoff sim signoff/shale_split.toml adc_dc --corner C`; the others are copies of a deck that the bench wrote, with only the `.option` line changed, run with ngspice in batch mode. "Stopped" means "timestep too small".

| Corner, deck | Setting | Result |
| --- | --- | --- |
| slow_cold a | KLU 100 pA | stopped at 33.45 us |
| slow_cold a | Sparse 100 pA | stopped at 73.4 us |
| slow_cold a | Sparse 1 pA | stopped at 85.1 us |
| slow_cold a | KLU 1 pA | completed |
| slow_cold a | KLU 100 pA, 0.1 fF from every node to ground | completed |
| slow_cold a | Sparse 100 pA, 0.1 fF from every node to ground | completed |
| slow_cold a | KLU 100 pA, 1 fF from every node to ground | completed |
| slow_cold b | KLU 100 pA | completed |
| slow_cold b | KLU 1 pA | stopped at 46.78 us |
| tt a | KLU 100 pA | stopped at 191.72 us |
| tt a | Sparse 100 pA | stopped |
| tt a | KLU 1 pA | stopped at 190.04 us |
| tt a | Sparse 100 pA, 0.1 fF from every node to ground | stopped at 43.39 us |
| tt a | KLU 100 pA, 0.1 fF from every node to ground | stopped at 136.72 us, trouble with node vref |
| tt a | KLU 1 pA, 0.1 fF from every node to ground | completed |
| tt a | Sparse 1 pA | completed (bench run with the first list: 0 LSB, power 0.8947 uW) |
| tt b | KLU 100 pA, KLU 1 pA | completed |
| fast_hot a, b | KLU 100 pA, KLU 1 pA | completed, the same codes and node ranges to 0.1 mV |

Wherever more than one setting completed a deck, every point converted to the same code, and the top and LSB nodes' ranges agreed within 2 mV, except with 1 fF on every node, which moved them by up to 16 mV. Every stop lies 37 to 53 ns after a fall of the bench clock at tt and 112 to 115 ns after one at slow_cold, where the comparator decides (50 to 56 ns and 111 to 121 ns in comparator_trim). Before a decision ngspice took steps of 4 to 10 ns. A likely mechanism, not shown: the latch's regeneration grows at a rate that rises from zero as its foot turns on, and with Gear integration the Newton matrix of a step h is singular where h times that rate is about one, so a long step can meet that point and the first Newton iteration runs away as in the section "Timestep too small at fast edges".

The conversions decks now carry a source of breakpoints every 2 ns from 10 ns to 170 ns after each clock fall (`window_source` in benches/adc_dc.py), which keeps ngspice's steps at 2 ns or less through every corner's decision. With it, each of four decks that had stopped completed: tt a with KLU 1 pA, with KLU 100 pA and with Sparse 100 pA and 0.1 fF on every node, and slow_cold b with KLU 1 pA. All four converted every point to its ideal code, and the node ranges of tt a agreed within 2 mV with those of the deck without the breakpoints that completed. The breakpoints cost about a fifth more time (932 to 963 s against 761 to 823 s for the same decks beside the same load). A run with breakpoints every 1 ns was stopped unfinished to free a core.

The list of adc_dc's settings keeps its fallback: KLU at 1 pA, KLU at 100 pA, and Sparse at 100 pA with 0.1 fF from every node to ground (`cshunt=1e-16`), which is less than 0.4 % of the 26 fF bridge and far less on the top and LSB nodes.

## Decisions at slow_cold with the 12u/0.9u pair

With the 12u/0.9u pair of the third droop attempt (ia and ib held after the decision) a decision takes about 250 ns at slow_cold, against 120 ns with the 24u/0.45u pair. On nominal devices at slow_cold the bench's figures then depend on the time step. Copies of the floating deck with the word forced after the search and the seventh bit off gave +0.023, +0.227 and +0.305 mV at words 30, 31 and 32 with the deck's own `tran 10n 1`, and -0.648, -0.227 and +0.211 mV with a 1 ns step ceiling, where a word moves the offset by about 0.43 mV at the input (2026-12-26). The driven deck's offset at word 31 was -0.508 mV with Sparse before it stopped, +2.008 mV with KLU before it stopped, and -0.164 mV with KLU and the 1 ns ceiling, which completed (`signoff sim signoff/shale_split.toml comparator_trim --corner slow_cold --samples 0`, 2026-12-26, at ada435a). Without a ceiling the decisions at slow_cold therefore do not follow the comparator, and a run that completes on setting 1 or 2 can print a wrong step, range, carry and trimmed offset. With the resized trim units the same command completed on setting 1 and printed an untrimmed offset of 0.895 mV, a carry of -0.070 mV and a trimmed offset of 0.680 mV on nominal devices, where the 1 ns ceiling gives figures near zero for the offsets (section "Trim units for a step of 0.445 mV" of the note "Wire loads of the schematic blocks").

An attempt with short steps only while the latch regenerates did not fix it. The searches paused when the latch's enable (fire) rose and then stepped the transient on with a stop every 1 ns, each stop a breakpoint, until the latch nodes were half a supply apart or the read came. At tt it cost nothing (driven deck 28.9 s against 30.9 s) and gave the same offsets within two bins, with a decision time of 104.6 ns against 108.3 ns. At slow_cold the driven deck's offset at word 31 was +0.633 mV against -0.164 mV with the ceiling, so the error arises before the latch fires, during the integration of the 250 ns decision, and not in the regeneration alone. The floating deck with the same stops stopped with "timestep too small" at 6.96 us on Sparse. The bench was left as it was, and the fix is open. A ceiling or breakpoints from the clock's rise to the decision would cover the integration, at about the cost of the ceiling over the whole run.

| Processor time of `signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0`, `/usr/bin/time`, 2026-12-26 | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| At ada435a | 45.3 s | 115.1 s (driven deck on setting 3) | 49.0 s |
| With the resized trim units | 72.8 s (driven deck on setting 2) | 59.8 s (setting 1, wrong figures); 90.7 s for setting 3 alone | 55.7 s |

At tt the driven deck took 30.9 s and the floating deck about 14 s (copies of the bench's decks run alone). In the driven deck 94 % of the time is the evaluation of the device models (16,692 accepted and 5,806 rejected time points, 87,111 iterations), and most points lie at the clock's edges and the decision, about 300 a search cycle. The target of 30 s a run at every corner is not met.

That pair was not kept (note "Droop of the floating top nodes"). The comparator keeps the 24u/0.45u pair, whose decisions take about 120 ns at slow_cold and follow the word at the bench's own steps, and ia and ib are held through 0.3/1 um switches, since 0.5/0.13 um ones kicked the inputs hard enough to stop the first solver setting. The searches run again on the 300 ns clock, high for 225 ns. A decision still unresolved at the early read keeps the clock high and is read 813 ns after the rising edge, as the controller reads it, and the next cycle starts on the third rise after. On nominal devices every driven deck then completed on its first setting, in 48 to 59 core-seconds a run with the floating deck (`signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 0`, `/usr/bin/time`, 2026-12-26).
