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

## Timestep too small during regeneration

Some runs stop with "timestep too small" near a fast internal edge (the detector trip or the clock fall). In the sweep with the first detector, 16 of 60 comparator_trim runs stopped this way, and the whole-circuit transient at fast_hot with the first comparator stopped 26 ns after a decision on a 1 mV input. Changes of abstol, vntol, gmin, rshunt, itl4, maxord, and a keeper only moved the failure.

The latch nodes, sa, sb and the latch foot are now held at vdd or ground in reset instead of floating, and the detector's armed node has a weak keeper. With these, comparator_trim completed 20 of 20 runs at tt and at fast_hot and 17 of 20 at slow_cold (`signoff sim signoff/shale_split.toml comparator_trim --corner CORNER`, 2026-12-24). Each of the three stopped runs named node inp, and the step had fallen to 1.25e-20 s. At that step the 0.85 pF on inp has a companion conductance of about 1e8 S, so no finite current can move it, and the failed convergence must come from a device evaluation rather than a stiff node. The cause has not been found.

The three stopped samples (8, 13, 15) each completed at an abstol of 1 nA, and samples 8 and 13 also at 100 pA. Sample 1, which completed at 10 pA, stopped at 1 nA, and method=trap or a 2 ns step ceiling also stopped. Samples 8 and 13 completed at both 100 pA and 1 nA, and every printed offset agreed to the last digit, the energy and the decision times within 0.2 %. comparator_trim therefore runs a stopped deck again at 1 nA and then at 100 pA, and prints how many reruns it took (`reruns`). A sample that stops at all three fails. The next slow_cold sweep completed 20 of 20, with at most one rerun a sample.

The whole circuit at tt with the present comparator stopped the same way 27 ns after a comparator decision at 225.027 us with ngspice's default abstol of 1 pA, and at 28.4 us with 1 nA, and completed at 100 pA with a code error of 1 LSB and 60 calibration cycles. At 1 pA, slow_cold completed with 0 LSB and fast_hot with 1 LSB. adc_dc runs every deck at 100 pA, far below the microamperes that its figures are made of.
