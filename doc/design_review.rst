Design review
=============

The design review of the plan worked concrete cases through it against the specification before design work began, and found DR-1 to DR-6. A second reading of the plan added R2-1 to R2-3, which were found by reading and not by simulation. A third review, of the first build and of the plans for the drawn array and the model, found R3-1 to R3-10, and a fourth, of the build that met every locked row, found R4-1 to R4-12. A fifth, of the hardened build, found R5-1 to R5-9, of which R5-1 to R5-4 and the integration-node part of R5-6 are answered here; R5-5, R5-7, R5-8, R5-9 and the LSB-node part of R5-6 are not built yet. Each finding below changed the design. The last column names the project's test or run for each.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With both segments sampling, at +0.9375 V the LSB top node would swing about 0.4 V beyond either rail and lose charge through the top switch.
     - fatal
     - Only the MSB segment and its sampling unit (32 units) sample. The LSB plates sit at vcm while tracking and the termination unit is tied to vcm.
     - adc_dc converts +0.9375 V and -0.9375 V at every corner and prints the minimum and maximum of topp, topn, lsbp and lsbn (``*_min_v``, ``*_max_v``).
   * - DR-2
     - A switched tail puts the input pair in strong inversion at fast_hot, so the trim step grows 3 to 6 times from slow_cold and either range or step fails.
     - serious
     - Wide input pair in weak inversion at every corner, current-limited clocked tail, and trim units of kit capacitors whose step does not follow the threshold.
     - comparator_trim prints ``trim_step_mv`` and ``trim_range_mv`` at every corner and seed.
   * - DR-3
     - A sign-only search stops within a whole step, and the 31-to-32 carry widens that step under unit mismatch.
     - serious
     - Step of at most 0.4 mV at fast_hot, unit mismatch of at most 2 %, and majority votes on the trim decisions.
     - comparator_trim prints ``carry_step_mv`` for each seed. The logic bench runs the model's trim search with comparator noise and checks that every trim bit keeps the majority of its nine decisions.
   * - DR-4
     - An unsynchronized reset release, a stale latch or unsettled top nodes after a reset during a conversion set the trim MSB wrongly, and a shared register would publish the trim word as a code.
     - serious
     - Asynchronous assert and two-flop synchronized release, two settling cycles and one discarded comparison, the trim word in its own register, and done only after a whole conversion that began after cal_done.
     - The logic bench (benches/logic_tb.sv around the model, on RTL and gates) releases reset near both sides of both clock edges, resets mid-conversion, mid-calibration and between two edges, and checks that the first done comes one whole conversion after cal_done. Its reset test (benches/logic_reset.sv) fails on any unknown output after reset. adc_dc calibrates from a reset at every corner.
   * - DR-5
     - The controller on transistors makes a 280 us transient take 20 to 40 minutes a corner, and power must still come from adc_dc.
     - serious
     - A 10 us slice is timed first. The DC points run with the controller's gates in Icarus through d_cosim and the kit cells that drive the analog blocks on transistors. A second deck in adc_dc measures power at tt with the controller on transistors.
     - The note "Simulation time of the whole circuit" in doc/notes records the slice and corner times with the runs that made them. .ci/run prints its total time.
   * - DR-6
     - At slow_cold a gate passing 0.5 V has no overdrive, so the sampling and vcm switches conduct in weak inversion.
     - minor
     - The sampling, top and mid switches are sized to settle in weak inversion at slow_cold.
     - adc_dc at slow_cold, and the settling decks in benches/unit at slow_cold.
   * - R2-1
     - One noisy decision on trim bits 5 to 3 at a multiple of 8 can leave about 1.1 mV of offset, which the later majority votes can't undo.
     - serious
     - Every trim bit takes the majority of nine decisions. Calibration takes 60 cycles against the limit of 64.
     - The logic bench makes every calibration decision of the model a fair coin, so that each trim bit sees votes of four and of five in nine, checks that the kept bit is the majority of the nine decisions seen at the comparator, and counts 60 cycles (note "Logic bench" in doc/notes). No transient shows noise, so no simulation on transistors covers this case. adc_dc prints ``cal_cycles`` at every corner.
   * - R2-2
     - Routing capacitance from a bottom plate to the MSB top node can move a bit by about 1 LSB, which neither the segment-boundary check nor a schematic array shows.
     - serious
     - The array is drawn by layout/sar_cdac.py. signoff/shale_split.toml gives sar_cdac its layout with capacitance-only extraction, so every bench of the models configuration simulates the extracted array, and adc_dc gives no value when the layout is missing. ``make test`` draws the array before either sign-off run. The real-number model takes the weight of every plate from an AC run on the same extraction, in each run of the model bench and of adc_dc, and fails without it.
     - ``signoff sim signoff/shale_split.toml adc_dc --corner C`` at tt, slow_cold and fast_hot, 2026-12-25, on the extracted array: code_error_lsb = 0, 0 and 1 (at fast_hot -0.93848 V read as 32 against 31) and cal_cycles = 60 at each. Row weight_error of signoff/sar_cdac.toml (R3-6). The model's rows dnl, inl and sndr over 20 samples at every corner, and adc_dc's residue row (R3-10).
   * - R2-3
     - The trim correction follows kT/q while the offset it cancels does not, so a part trimmed cold and then warmed can drift past 0.977 mV without a reset.
     - serious
     - comparator_trim can hold the word found at one temperature and measure at another. Over the 20 mismatch samples at tt (19 when cooled, where ngspice stopped one sample early) the held offset moved by at most 0.81 mV over 105 C and stayed within 0.836 mV, so the README's port table asks for an rst_n pulse after the die temperature has moved by more than 50 C since the last calibration.
     - ``make trim-drift`` and the note "Trim word held across temperature" in doc/notes.
   * - R3-1
     - The locked power row had no figure, because the whole circuit with the controller on transistors over reset, calibration and two conversions runs for hours.
     - serious
     - Power from two decks that run side by side at tt: the conversions deck for the analog blocks and kit buffers, and the synthesised controller alone on transistors, calibrating at 10 MHz and converting at the bench clock, with its output loads and input-pin charge counted as in the top level.
     - adc_dc prints ``power_uw`` at tt in CI: 0.8945 uW in ``signoff sim signoff/shale_split.toml adc_dc --corner tt`` of 2026-12-25, against 4 uW. ``make split-check`` compares the whole circuit with the sum of the two decks over five calibration cycles, and the note "Power of the converter" records it.
   * - R3-2
     - The controller drew about 1.9 uW against 1.6 uW planned, and its 3506 MOSFETs set the pace of every deck that held it on transistors.
     - serious
     - 52 flops instead of 68, mid and mid_s from gates, and seven kit clock gates on the register groups that hold, all in drive strength 1 cells (2720 MOSFETs).
     - ``make test-rtl test-gate`` runs the DR-4 and R2-1 checks on RTL and gates. The note "Controller size and power" gives cells, transistors and power before and after.
   * - R3-3
     - Numerical stops decided results. ngspice stopped samples 8, 13 and 15 of comparator_trim at slow_cold with "timestep too small" after a Newton run-away in the OSDI PSP103 models at a clock edge, and adc_dc with other DC inputs stopped in the same way at tt.
     - serious
     - A run that ngspice stops with "timestep too small", and only such a run, is repeated with the next of three solver settings. Every other failure still fails. comparator_trim prints ``solver_setting`` beside its figures, and adc_dc ``solver_setting_a`` and ``solver_setting_b`` for its two conversions decks. The stops fall where the comparator decides, so the conversions decks carry a source of breakpoints every 2 ns from 10 ns to 170 ns after each clock fall, which keeps ngspice's steps short through every corner's decision.
     - comparator_trim met offset_trimmed on 20 of 20 samples at tt, slow_cold and fast_hot (2026-12-25), three slow_cold samples on the second setting. Each setting run alone over the 20 samples at tt gave the same trimmed offsets wherever it completed. Four conversions decks that had stopped completed with the breakpoints, with the ideal codes, and ``signoff sim signoff/shale_split.toml adc_dc --corner C`` at tt, slow_cold and fast_hot, 2026-12-25, completed both decks on the first setting at every corner. All are recorded in the note "Comparator decisions in ngspice" in doc/notes. tests/test_comparator_trim.py and tests/test_adc_dc.py check which failures are rerun and where the breakpoints lie.
   * - R3-4
     - The DC points +0.9375 V and -0.9375 V lie exactly on a code transition (480 LSB), so a few microvolts read as 1 LSB. The tt figure of dc_error_typical was +0.9375 V read as 991 instead of 992.
     - minor
     - Every DC point lies at the centre of its code. The outer pair sits at +0.93848 V and -0.93848 V (codes 992 and 31), where it still drives the LSB node hardest (DR-1). adc_dc prints ``worst_input_v``, the point with the largest error.
     - ``signoff sim signoff/shale_split.toml adc_dc --corner C`` at tt, slow_cold and fast_hot, 2026-12-25: all eight points converted to their ideal codes at tt and slow_cold; at fast_hot the largest error is -0.93848 V read as 32 against 31 (1 LSB), printed as ``worst_input_v``. tests/test_adc_measure.py checks the choice of the worst point.
   * - R3-5
     - tools/netlist_to_spice.py parsed Yosys's Verilog output in 366 lines of its own.
     - minor
     - The converter reads Yosys's JSON netlist, with the kit cells' port order from the kit SPICE.
     - tests/test_netlist_to_spice.py: a known netlist, an unknown cell, a missing and a garbled JSON file.
   * - R3-6
     - The bridge formula lumps every extra capacitance of the LSB node into Cp_lsb. Coupling from the LSB node to the MSB node lies beside the bridge (the right value is (16 Cu + Cp) / 15 - Cc), and coupling from an LSB plate to the MSB node bypasses it at about 0.65 LSB a fF, which no bridge value removes.
     - serious
     - The array is drawn with dummy rows around the LSB rows, a Metal4 vss sheet over the bus tracks and no LSB route across an MSB trunk, so no LSB plate couples to an MSB node by more than 0.03 fF in the extraction. The bridge was set from the extracted weights, from 4.405 um to 4.235 um wide (27.1 fF to 26.1 fF), and Metal5 fingers beside each bridge balance the LSB node's wiring against the MIM corners. The largest weight error fell from 0.51 LSB to 0.041 LSB (notes "Drawn split array" and "Bridge size from the extracted array" in doc/notes).
     - Row weight_error of signoff/sar_cdac.toml, from benches/sar_cdac_weights.py on the extracted array, 0.1 LSB at every corner: 0.032, 0.028 and 0.041 LSB at tt, slow_cold and fast_hot in ``signoff run signoff/sar_cdac.toml -j 1`` of 2026-12-25. The planted fault sar_cdac_unshielded_tracks (the sheet left out) raises it to between 0.18 and 0.23 LSB and is caught by that run's fault check.
   * - R3-7
     - The conversions deck with the extracted array took 2326 s at tt, so one run in CI took longer than 30 minutes.
     - serious
     - The eight DC points run in two decks side by side, each with its own reset and calibration and one of the full-scale pair, 192.5 us each against 272.5 us. At tt the controller deck for power runs beside them. .ci/run prints its total time.
     - ``signoff sim signoff/shale_split.toml adc_dc --corner C`` at tt, slow_cold and fast_hot, 2026-12-25: each conversions deck took 890 to 922 s and the controller deck 1054 s, with seven ngspice runs on the 8 cores, recorded in the note "Simulation time of the whole circuit". A deck that stops numerically runs again, and a bench that needs such a rerun late in a deck can take longer than 30 minutes (2377 s at tt before the breakpoints of R3-3). tests/test_adc_dc.py checks that the two decks hold every point once and that a failed deck fails the bench.
   * - R3-8
     - A clocked integrating preamp has no steady-state noise bandwidth. Integrating .noise over a wide sweep reads about ten times the noise of one decision, and at a DC point with the tail on the integrating nodes sit at a rail.
     - serious
     - benches/comparator_noise.py holds ia and ib at their level half-way through the integration in that corner's transient, reads the pair's white input-referred density from .noise over the decade below 1 / T_int, and takes the noise of one decision as sqrt(Sv / (2 T_int)), with T_int from clock rise to latch release in the same transient. The figure is stated as an estimate from .noise. The model adds it to every decision, the trim search's too.
     - tests/test_comparator_noise.py runs the readout on two resistors, which must give 4kT(2R) within 1 %, and checks the arithmetic and the bench's failures. The model bench prints ``comparator_noise_mv`` for every sample: 0.091 to 0.098 mV at tt, 0.069 to 0.073 mV at slow_cold and 0.123 to 0.133 mV at fast_hot (``signoff sim signoff/shale_split.toml model --corner C --samples 20 -j 3``, 2026-12-25, notes "Comparator noise" and "Real-number model").
   * - R3-9
     - With about 0.17 LSB rms of model noise, the histogram DNL of a ramp with N hits a code is itself noisy, and the worst of 20 x 1022 codes reads about 0.89 LSB for a perfect converter at N = 4.
     - serious
     - The ramp holds 72 ideal hits a code (74,880 conversions), and tools/converter_metrics.py refuses a histogram whose inner codes average fewer than 64 hits. The records run in a Verilator build of the model, about 1 s for the ramp.
     - The model bench prints ``hits_per_code`` (71.98 to 72.06 over the 60 runs of 2026-12-25) and the README states the size of both records. tests/test_converter_metrics.py checks the histogram against known answers and its refusal of a short ramp.
   * - R3-10
     - Codes at DC points inside a code agree within 1 LSB even when the model is off by up to about 1.5 LSB, so model_agreement alone passes a model whose DNL is wrong by more than its limit.
     - serious
     - The model takes every weight from the measurement of the extracted array that judges sar_cdac's row (R3-6). adc_dc converts its eight DC points in the noise-free model and compares the residue before the last decision, the top-node difference referred to the input through the array's input gain, with the transistors' at the same decision, in a row of the project's own (residue, 0.1 LSB). The comparison found that the floating top nodes lose part of their difference each cycle through the comparator's input pair, most at fast_hot, so the model now takes that droop from a transistor run of the same corner.
     - adc_dc's rows model_agreement and residue, ``signoff sim signoff/shale_split.toml adc_dc --corner C`` on 2026-12-25 with the droop: model_agreement_lsb = 0, 0 and 1 and residue_difference_lsb = 0.047, 0.039 and 0.125 at tt, slow_cold and fast_hot (1.563 at fast_hot without the droop). The residue row stays open at fast_hot in signoff/pending, where -0.93848 V meets a decision on about 1 mV (note "Real-number model"). tests/test_model.py checks the comparison, the model's residues against the ideal array and its droop against a known answer.

   * - R4-1
     - After a full-scale step between two samples the top switches could not pull a top node above vcm back to it by the sampling instant at slow_cold, where both devices of each switch stay in weak inversion. The unit deck left 1.14 LSB of top-node difference, and the whole converter read every conversion after such a step one code toward the previous input.
     - serious
     - top_short (circuits/top_short.sp) joins topp and topn while they track, closed and opened by top_en with the top switches. Each of its two chains is a PMOS pair on one node in series with an NMOS on the other, so after a step one chain has full gate drive on both sides. The PMOS devices are pairs of 0.22/1 um, because a single short device on a node at 1.0 V leaked at fast and hot at 1.08 V (note "Top nodes after a full-scale step").
     - Row top_reset of the project's own (bench top_switch, benches/unit/top_switch.sp, three conversions of +1.0 V, -1.0 V and +1.0 V on the extracted array), 0.1 LSB at every corner: 0.0066, 0.0046 and 0.0028 LSB at tt, slow_cold and fast_hot, and 0.0014 to 0.072 LSB over 20 samples at slow_cold, ``signoff sim signoff/shale_split.toml top_switch --corner C``, 2026-12-26. adc_dc converts the code centres of 31 and 992 back to back in one deck at every corner, and its residue row compares them with the model.
   * - R4-2
     - The trim cancels an offset that stays put with a correction that follows kT/q, so a part drifts after calibration by about its own untrimmed offset times dT / T. The 50 C rule came from the worst of 20 samples at tt alone.
     - serious
     - The drift is bounded by (abs(T - 31.5) + 3.5) x 1.08 uV/K x dT over all 120 runs, since only the threshold-mismatch part of the offset drifts and word 31 or 32 can still hold some of it. With 4 steps of margin and the 0.445 mV residual, a part may move by 489 C / (abs(T - 31.5) + 4) before rst_n must be pulsed, and 13 C holds over the whole trim range. The trim word is not a port, so the datasheet gives 13 C.
     - ``make trim-drift CORNER=C`` at tt, slow_cold and fast_hot over 20 samples and the nominal run each way, 2026-12-26, on the kept comparator and trim units, every offset at the input (R5-1): the drift fits (abs(T - 31.5) + 3.62) x 1.73 uV/K x dT at the input, and three of the 126 held offsets passed 0.977 mV over the whole 105 C (note "Trim word held across temperature"). The interval in the README and the datasheet comes from that fit and the worst floating residual of the clean-clone CI. The runs of the table's earlier rule were at the comparator's pins on an earlier comparator. Supply was not moved with the word held.
   * - R4-3
     - The model took its weights, top-node capacitance and input gain from the array and its top switches alone, so its DAC steps were 4 % larger than the transistors', and adc_dc compared residues scaled by two different gains.
     - serious
     - benches/model_blocks.py measures weights, capacitance and input gain on the extracted array with the comparator, both trim arrays, the four top switches and top_short on the top nodes, as the converter holds them. The comparator's input capacitance follows the top-node voltages, so the gain is also measured with the nodes held apart by up to 0.9 V and the model bends its difference to match. The droop run floats the loaded array once for twelve cycles with all four top switches.
     - adc_dc's residue row at every corner (R4-9) and tests/test_model.py.
   * - R4-4
     - No schematic block carried wire loads, and trim_range at slow_cold had a margin of 7 % over its 8 mV row, less than about 11 fF of routing on each integration node.
     - serious
     - Capacitance per length from 100 um test lines of Metal2 and Metal3 drawn by layout/wire_test.py and extracted by Magic as the array is (65 to 462 aF/um). Every block and the top level carry the floorplan's wire loads as capacitors with their length and capacitance per length, ia and ib their inner routes too (R5-6, note "Wire loads of the schematic blocks"). The first sizing held the step to 0.4 mV at fast_hot and left the range at slow_cold 9 % over its row. With the residual centred by the half-step unit (R5-4), bit 0's shunt is 3.02 fF and the nominal step at fast_hot 0.440 mV, within the 0.45 mV that the centred residual allows.
     - Rows trim_range (8 mV) and trim_range_margin (9.2 mV) at slow_cold, both met in the clean-clone CI of 2026-12-26 (commit c8b0da0): range 9.98 to 10.07 mV at slow_cold and step 0.438 to 0.442 mV at fast_hot over 20 samples, at the pins. The first sizing read 8.74 to 8.77 mV at slow_cold (``signoff sim signoff/shale_split.toml comparator_trim --corner C --samples 20 -j 3``, 2026-12-26). Two attempts are recorded in the note "Wire loads of the schematic blocks", and trim_range_margin is off the list of open items.
   * - R4-5
     - up[k] and dn[k] came from two flops fed from comp and its inverse, so a decision that resolved at the clock edge could set both and short vref to ground through a bit driver.
     - moderate
     - The controller keeps one decision bit and one decided flag for each plate pair, with up = decided and bit, dn = decided and not bit. Both clear at the start of tracking, so they share their group's clock gate (234 cells, 2708 MOSFETs, 52 flops, 7 clock gates).
     - The logic bench checks on RTL and gates, at every clock edge and after every change, that no pair has up and dn both high or unknown. A copy with dn tied to the decided flag gave 654754 failures. Flow at slow and fast corners: 0 violations, setup slack 48.65 ns, hold slack 0.124 ns (note "Controller size and power").
   * - R4-6
     - Notes, plot footers and the unit decks named folders of the machine, and the unit decks carried their corner in their own .lib lines and were edited by hand for the crossings.
     - moderate
     - The kit and the flow come from $PDK_ROOT and $FLOW_HOME, and every script fails with a clear message when one is unset. Runs are named by command, corner and date. The unit decks of the top switch, bit driver and sample switch are plain-deck benches of signoff/shale_split.toml, and benches/crossings.toml adds the crossing corners (ff_low, ff_wcs, ss_bcs) to the same benches for ``make crossings``.
     - ``git grep`` for machine folders finds none in the committed files. ``signoff sim benches/crossings.toml bit_driver sample_switch --corner slow_cold,ff_low,ff_wcs,ss_bcs -j 1`` met both settling rows at every crossing (note "Crossings of process, temperature, supply and passives").
   * - R4-7
     - CI cost 317 core-minutes, about 160 minutes on a 2-core machine, past CI's limit of 120 minutes.
     - serious
     - One conversions deck a corner, with the eight points ordered so that the full-scale pair runs back to back. The planted top-switch fault is aimed at a row of its own on the model's INL at tt on nominal devices, one model run instead of 60. .ci/run prints its wall time and its processor time.
     - .ci/run on a clean clone, 2026-12-26: 2029 s and 195.5 core-minutes, 2550 s and 227.3, and 2331 s and 219.5 in the three runs before the cuts, then 1612 s and 158.4 core-minutes at commit c239075, 1707 s and 162.5 core-minutes at commit c8b0da0, and 1911 s and 182.5 core-minutes at commit b3c625f with the same decks, so the 200 core-minutes hold and the 30 minutes do not hold with margin, after the conversions deck's 25 ns ceiling and 4 ns breakpoints, the controller deck's calibration at ngspice's default reltol, the model's loaded-array gains in two ac runs a difference and comparator_trim without its driven search (note "Simulation time of the whole circuit").
   * - R4-8
     - The trim search runs with the top nodes held at vcm, while in a conversion they float, and the trimmed offset was measured with the inputs driven through 1 kOhm, a third case.
     - minor
     - comparator_trim runs a second deck on each sample, with the comparator on the floating top nodes of the extracted array, the four top switches and top_en through its kit buffer. It searches the trim word with the nodes held, then finds the offset by moving the plates as the input moves them. offset_trimmed_mv comes from this deck and is referred to the converter's input. The comparator is instantiated first in both decks, because ngspice draws mismatch instance by instance.
     - comparator_trim over 20 samples at every corner, 2026-12-26: worst offset_trimmed 0.570, 0.445 and 0.602 mV at tt, slow_cold and fast_hot (0.289, 0.258 and 0.367 mV driven), note "Trimmed offset with floating top nodes".
   * - R4-9
     - The residue row compared only the residue before the last decision, so on an input near a transition the model and the transistors could take different paths, and the row passed on the project's points while the model was off by more than a third of an LSB elsewhere.
     - serious
     - The model writes the residue before each of the ten decisions, and adc_dc compares them up to and including the first decision where the noise-free model and the transistors differ, printing the largest difference.
     - adc_dc's residue row at every corner, met in ``.ci/run`` on a clean clone of 2026-12-26: 0.0754, 0.0894 and 0.0637 LSB at tt, slow_cold and fast_hot, against 0.1265, 1.014 and 0.0742 LSB before top_short and the route loads (note "Real-number model"). tests/test_adc_dc.py and tests/test_model.py check the comparison up to the first differing decision.
   * - R4-10
     - The comparator-noise block run took its bias from an operating point that on some mismatch samples settled with the latch released, and refused 4 of 20 samples of a second draw at slow_cold.
     - serious
     - A 0 V source holds the latch's fire node low in the noise run, so the latch stays precharged and the tail conducts on every sample, and the transient starts from the sources alone. The run refuses fire high or a released latch. The model's offset search counts a latch left undecided within microvolts of the offset instead of failing the sample.
     - tests/test_comparator_noise.py. The model bench on the second draw ``--seed 7``, ``signoff sim signoff/shale_split.toml model --corner C --samples 20 --seed 7 -j 1``, 2026-12-26, on the comparator before R4-11: 20 of 20 samples at tt and fast_hot, 19 of 20 at slow_cold, where one sample failed in the offset search before the undecided latch was counted and passed when run again alone (note "Real-number model").
   * - R4-11
     - The floating top nodes lost about 0.18 mV a cycle at 0.67 V apart at fast_hot, which narrowed the mid-scale code in every part.
     - serious
     - Three attempts (note "Droop of the floating top nodes"). The input pair is 24u/0.45u in six fingers instead of 32u/0.4u in eight, which cut the droop to about 0.8 of its old value, because the pair's leakage goes with its width and not its gate area. ia and ib are then held at ground from the decision to the clock's fall, through 0.3/1 um switches, with the latch and the detector kept in their decided state (R5-3). A 12u/0.9u pair at half the tail current was built and measured too, but not kept, because its 250 ns decisions at slow_cold read right only with a 1 ns step ceiling in every comparator bench. The row stays open with its three attempts, and the unit of twice the area is the next cut.
     - Row droop (45 uV a cycle at fast_hot over 20 samples), open in signoff/pending: 123 to 187 uV over 20 samples at fast_hot in the clean-clone CI of 2026-12-26 (commit c8b0da0), with the worst DNL 0.542 LSB, INL 0.562 LSB and SNDR 58.96 dB there, against 155 to 199 uV, 0.542 LSB, 0.596 LSB and 58.61 dB before; 116 to 153 uV with the first hold switches and 74 to 110 uV for the 12u/0.9u pair, ``signoff sim signoff/shale_split.toml model --corner fast_hot --samples 20 -j 2``, 2026-12-26.
   * - R4-12
     - ``make adc-dc`` from a fresh clone simulated for 19 minutes and then stopped, because it did not build the model that adc_dc compares with.
     - serious
     - ``make adc-dc`` builds the model too, and adc_dc checks the synthesised netlist, the cosimulation build, the layout and the model binary, missing or older than their sources, before any deck starts.
     - tests/test_adc_dc.py. From a fresh clone with an empty HOME, ``make adc-dc`` built every product and started its decks (stopped there, 2026-12-26), and with the model binary removed adc_dc stopped at once with "build/model/model_record is missing; run make model".
   * - R5-1
     - The comparator's offsets were in two scales. offset_trimmed came from the floating deck and was referred to the input, while the untrimmed offset, the trim step and range and every held offset of ``make trim-drift`` were read at the comparator's pins, about 0.74 of the input. The held offsets listed within 0.977 mV were 1.07 to 1.23 mV at the input, and the 13 C recalibration interval was about twice too long.
     - serious
     - The floating deck measures the gain from the MSB plates to the comparator's inputs with an ac analysis of its own network before its transient, and comparator_trim divides every offset it prints by that gain (``input_gain``). A held run measures the gain at both temperatures. The trim step, range and carry stay at the pins and say so. The model prints its own trimmed offset at the input too. The recalibration rule is derived again from held offsets at the input.
     - comparator_trim over 20 samples at every corner in the clean-clone CI of 2026-12-26 (commit c8b0da0): input_gain 0.723 to 0.742, untrimmed offset at most 2.58 mV at the input. ``make trim-drift CORNER=C`` at tt, slow_cold and fast_hot, 2026-12-26: 126 runs at the input, held offsets up to 1.148 mV over 105 C, and the interval 208 C / (abs(T - 31.5) + 4), or 5 C over the whole trim range, from the worst floating residual of that CI (note "Trim word held across temperature"). tests/test_comparator_trim.py checks the gain's known answer, a gain off by a factor of two or of the wrong sign, and a missing gain.
   * - R5-2
     - benches/unit/top_switch.sp referred its figures to the input through a typed gain of 0.939 from an older array, while its own networks have gains of 0.74 to 0.78, so the droop of the switches at fast_hot read about a fifth low.
     - moderate
     - The deck runs an ac analysis of its step and hold networks before the transient, with the switches open, and divides by those gains. Narrower PMOS pairs in top_short, which would win back the droop budget, left up to 0.33 LSB at the sampling instant over 20 samples at slow_cold, so top_short and the top switches are unchanged.
     - ``signoff sim signoff/shale_split.toml top_switch --corner C``, and over 20 samples (``--samples 20 -j 1``) at slow_cold and fast_hot at 1.08 V and 1.32 V, 2026-12-26: the droop of the switches is 0.253 to 0.273 LSB at fast_hot against the 0.25 LSB budget, not met, and top_reset 0.0005 to 0.083 LSB at slow_cold and 0.0012 to 0.077 LSB at fast_hot, but 0.0098 to 0.858 LSB at slow_cold with 1.32 V, five samples above 0.1 LSB (note "Top nodes after a full-scale step"). Both misses stay open: the droop budget falls with the top-node capacitance of the array of twice the unit area, and the slow pull-up of a low node at ss, -20 C and 1.32 V needs a change of the switches.
   * - R5-3
     - The floating top nodes lost 155 to 199 uV a cycle at fast_hot against the 45 uV row, mostly through the gate edges of the comparator's 24 um input pair in both the evaluate and the reset phase.
     - serious
     - ia and ib are held at ground from the decision to the clock's fall, through 0.3/1 um switches, with the latch and the detector held in their decided state. A pair of half the width at half the tail current (12u/0.9u) was built and measured as well, and lost 74 to 110 uV a cycle, but its 250 ns decisions at slow_cold needed a 1 ns step ceiling in every comparator bench to read right, about twice their processor time, so it was not kept. The row droop stays open with three recorded attempts (note "Droop of the floating top nodes").
     - Row droop in the clean-clone CI of 2026-12-26 (commit c8b0da0): 123 to 187 uV over 20 samples at fast_hot, open in signoff/pending with its three attempts, against 155 to 199 uV before. ``signoff sim signoff/shale_split.toml model --corner fast_hot --samples 20 -j 2``, 2026-12-26: 116 to 153 uV with 0.5/0.13 um hold switches, 74 to 110 uV with the 12u/0.9u pair. Copies of the floating deck with the trim word forced showed the 12u/0.9u pair's figures at slow_cold following the step only with a 1 ns ceiling (note "Droop of the floating top nodes").
   * - R5-4
     - The sign-only search left its residual on one side of zero, up to a whole step, which is what held the step to 0.4 mV at fast_hot and the range at slow_cold under its 15 % margin.
     - moderate
     - Each trim array has a seventh unit equal to bit 0. The one on ia is switched in by cal_done once the search is done, half a word step that centres the residual, and the one on ib stays off so that both loads stay equal. A unit fixed for the whole calibration would not move the residual, because the search would settle one word away. Bit 0's shunt is 3.02 fF, for a nominal step of 0.44 mV at fast_hot. The model adds half of bit 0's step once cal_done rises.
     - Row trim_range_margin met (R4-4). offset_trimmed, worst of 20 at the input, in the clean-clone CI: 0.508, 0.617 and 0.570 mV at tt, slow_cold and fast_hot, against 0.570, 0.445 and 0.602 mV before with a step of at most 0.4 mV; the step at fast_hot is now 0.440 mV and the carry 0.352 to 0.445 mV. The model's noisy search leaves at most 0.316 mV. A half-size seventh unit moved the residual by a quarter step only (note "Wire loads of the schematic blocks"). tests/test_comparator_trim.py checks that the unit is off for the search and on after it.
   * - R5-6
     - The wire-load estimate of ia and ib counted only the 55 um along the trim array, not the comparator's inner routes.
     - moderate
     - Each integration node carries its drain strap across the pair (15 um beside the other side's, 4.02 fF), its line to the latch input (10 um side by side, 2.68 fF) and its line to the detector, reset and hold switches (10 um alone, 0.73 fF) until the comparator is drawn. The LSB node's route and the bridge are left to the array of twice the unit area.
     - The trim range of R5-4 is taken with these loads on ia and ib.
