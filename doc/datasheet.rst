Shale-split datasheet
=====================

Shale-split is a 10-bit, 50 kS/s fully differential SAR ADC on IHP SG13G2 for a wearable biopotential chip, built from sg13_lv devices and cap_cmim capacitors of the kit. It converts a differential input of ±1.0 V around vcm = 0.5 V from a 1.2 V supply with vref = 1.0 V. The comparator offset is trimmed at power-up, so the full input range is available without a trim step at wafer test.

Design
------

The capacitive DAC is a bridge-split array. Each side holds a 5-bit MSB segment of 16, 8, 4, 2 and 1 units with one sampling unit, and a 4-bit LSB segment of 8, 4, 2 and 1 units with one termination unit. A bridge capacitor joins the two segments. The unit is a 4 um x 4 um cap_cmim, and the bridge is one cap_cmim of 4.235 um x 4 um (26.1 fF). The bridge was sized from the bit weights measured on the extracted array, because wiring from the LSB node to the MSB top node lies beside the bridge and adds to it. Both sides share one common-centroid array inside a ring of dummy units.

Only the MSB segment samples the input. Its five bit plates and the sampling unit (32 units, the full weight of the DAC) track vinp or vinn through transmission gates while the top plates are held at vcm. The LSB-segment plates stay at vcm while the input is tracked, and the termination unit is tied to vcm. The LSB top node therefore starts each conversion at vcm and stays inside the rails at full-scale input.

Switching is Vcm-based. After sampling, all plates start at vcm and the first decision (D9) needs no switching. Each later decision moves one bit pair, with one side going to vref and the other to ground, so that the difference between the top nodes shrinks. A 9-bit array on each side therefore gives 10 bits. Each plate is driven by a three-level driver (vref, vcm or ground), which is off while its plate tracks.

The comparator is a PMOS-input integrating preamp with a clocked tail, followed by a latch and an SR output latch, and draws no static current. The input pair (12 um / 0.9 um in four fingers) runs at about 2 uA of tail current at fast_hot and stays in weak inversion at every corner, so the trim step follows kT/q rather than the threshold voltage. Its gates load the floating top nodes, and their edge leakage at fast_hot, which goes with the pair's width, sets most of the droop of the top-node difference during a conversion. Once the latch has decided, the integration nodes are held at ground with the tail off until the clock falls, so the pair's drains leak less into its gates for the rest of the high phase. Two 6-bit binary switched-capacitor trim arrays sit on the integration nodes of the preamp. Node A carries T units and node B carries 63 - T units, so the correction is monotonic in the trim word T and the common load is constant. A seventh unit, equal to bit 0, sits on each node. The one on node A is switched in by cal_done once the search is done, which moves the correction by half a word step and centres the residual that the sign-only search leaves on one side of zero. The one on node B stays off and keeps the two loads equal.

The controller (rtl/sar_ctrl.sv) is synthesised into 234 sg13g2 cells with 52 flops and 7 kit clock gates. It keeps one decision bit and one decided flag for each plate pair and drives up and dn from them, so a bit driver never connects its plate to vref and ground at once. It runs both the conversion and the power-up trim search with the same engine. Kit buffers drive all control lines of the analog blocks.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 16 10 74

   * - Cell
     - Instances
     - Content
   * - sar_cdac
     - 1
     - both sides of the split array, drawn by layout/sar_cdac.py
   * - sample_switch
     - 12
     - transmission gate from vinp or vinn to an MSB-segment bottom plate
   * - bit_driver
     - 20
     - three-level driver of one bottom plate
   * - top_switch
     - 4
     - NMOS on the top node in series with a PMOS on the vcm side, chosen over a transmission gate for its lower leakage at fast_hot
   * - top_short
     - 1
     - switch between topp and topn while they track, so that both return to vcm by the sampling instant after a full-scale step
   * - comparator
     - 1
     - integrating preamp, latch and SR output latch
   * - trim_array
     - 2
     - 6-bit binary switched-capacitor trim on one integration node
   * - sar_ctrl
     - 1
     - conversion and trim search, synthesised into kit cells

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - vref
     - analog in
     - 1.0 V reference
   * - vcm
     - analog in
     - 0.5 V common-mode reference
   * - vinp, vinn
     - analog in
     - differential input, ±1.0 V full scale around vcm
   * - clk
     - in
     - 600 kHz clock, 50 % duty cycle
   * - rst_n
     - in
     - active-low reset, asserted asynchronously and released through a two-flop synchronizer. Calibration starts on release.
   * - code[9:0]
     - out
     - offset-binary code, loaded with done
   * - done
     - out
     - high for one clock cycle when code is new
   * - cal_done
     - out
     - high from the end of calibration until the next reset

The ideal code is clip(floor((vinp - vinn) / LSB) + 512, 0, 1023) with LSB = 2.0 V / 1024 = 1.953 mV.

Each digital output is driven by an sg13g2_buf_1 cell of the kit. The figures of the whole circuit were obtained with 10 fF on each digital output. The testbench feeds vref, vcm, vinp, vinn, clk and rst_n each through 1 kOhm, with 5 ns edges on clk and rst_n, and feeds vdd from a source with no series resistance.

Timing
------

A conversion takes twelve cycles of the 600 kHz clock, with T = 1.667 us. The rising edges t0 to t11 start the cycles.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Time
     - Action
   * - t0
     - The top switches and top_short close. The MSB-segment plates track vinp or vinn, and the LSB-segment plates go to vcm.
   * - t1 + T/2
     - The top switches and top_short open. This is the sampling instant, after 2.5 us of tracking.
   * - t2
     - The sample switches open and the MSB-segment plates go to vcm.
   * - t2 + T/2
     - The comparator decides D9, with no switching.
   * - t3 to t11
     - The last decision is registered, and bit pair 8 (at t3) down to bit pair 0 (at t11) moves, one side to vref and the other to ground.
   * - t3 + T/2 to t11 + T/2
     - The comparator decides D8 down to D0.
   * - t12
     - This is t0 of the next conversion. D0 is taken from the comparator's output latch, the code register loads and done is asserted for one cycle.

Each half cycle (833 ns) is given to DAC settling or to one comparator decision. The code register holds its value until the next done. cal_done rises on the rising edge that ends calibration, and the first conversion starts on that same edge. done is asserted only at the end of a whole conversion that began after cal_done, so the first valid code arrives 12 cycles after cal_done.

.. list-table:: Registers
   :header-rows: 1
   :widths: 14 8 10 68

   * - Register
     - Bits
     - Reset
     - Loaded
   * - code
     - 10
     - 0
     - at t12 of each conversion
   * - trim
     - 6
     - 0
     - once for each trim bit during calibration, then held until the next reset
   * - cal_done
     - 1
     - 0
     - set at the end of calibration and cleared only by reset
   * - done
     - 1
     - 0
     - asserted at t12 and cleared at the next rising edge

Calibration
-----------

At power-up the controller holds the top switches closed and all bottom plates at vcm, so both comparator inputs sit at vcm. The same engine then searches the trim word from its MSB down.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cycles
     - Action
   * - 2
     - reset release through the synchronizer
   * - 2
     - top nodes settle to vcm after any interrupted conversion
   * - 1
     - one comparison, discarded, to clear the old state of the latch
   * - 54
     - trim bits 5 to 0, nine decisions each
   * - 1
     - trim word held, cal_done rises

Calibration takes 60 cycles (100 us). For each trim bit the bit under test is set, nine decisions are taken, and the bit is kept when at least five of them are high. When cal_done rises, the half-step unit on node A is switched in. The majority vote is used on each bit because one noisy decision on an upper bit can't be undone by the later ones. The trim word is kept in a separate register from the conversion registers, and only a reset clears it.

The trim correction follows kT/q, while the offset it cancels comes mostly from threshold mismatch, which stays put, so a trim word found at one temperature leaves a different offset at another. With the word held from -20 C to 85 C and back at the tt, slow_cold and fast_hot process corners, over 20 mismatch samples and the nominal run each way, every drift at the converter's input fitted (abs(T - 31.5) + 3.62) x 1.73 uV/K x dT, where T is the trim word, and three of the 126 parts held more than 0.977 mV after the whole 105 C. A word near 31.5 does not promise a small drift, because current-factor mismatch also follows kT/q and its part of the offset moves with the correction. These figures come from ``make trim-drift CORNER=C`` on the schematic, run on 2026-12-26 with the inputs driven through 1 kOhm (design note "Trim word held across temperature"). Supply changes were not run with the word held.

With the largest trimmed residual at the input of the clean-clone CI (0.617 mV, from the floating deck and the model's noisy search) and 4 steps of margin in the fit, a part stays within the specification's 0.977 mV while the die temperature has moved by less than 208 C / (abs(T - 31.5) + 4) since its last calibration.

.. list-table:: Recalibration interval
   :header-rows: 1
   :widths: 30 70

   * - Trim word T
     - Temperature change allowed
   * - 31, 32
     - 46 C, less than the operating range
   * - 28, 35
     - 27 C
   * - 23, 40
     - 16 C
   * - 16, 47
     - 10 C
   * - 0, 63
     - 5 C

The trim word is not a port, so rst_n must be pulsed to recalibrate after the die temperature has moved by more than 5 C since the last calibration, the interval that holds over the whole trim range.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Reference vref
     -
     - 1.0 V
     -
   * - Common-mode reference vcm
     -
     - 0.5 V
     -
   * - Differential input vinp - vinn
     - -1.0 V
     -
     - +1.0 V
   * - Clock frequency
     -
     - 600 kHz
     -
   * - Conversion rate
     -
     - 50 kS/s
     -

The figures are given at three corners.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors and HBTs
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Results
-------

Each figure names its source.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Source
     - Meaning
   * - model
     - the real-number model, with its parameters from block simulations of the same corner and mismatch sample
   * - schematic
     - sg13_lv devices and kit passives from the circuit netlists, with junction areas and estimated wire loads
   * - extracted
     - the drawn sar_cdac extracted with capacitance only, with the other blocks as schematic
   * - layout
     - the drawn array, or the controller routed by the kit's OpenROAD flow

The limits are the specification's, except those of the trim range, the trim carry, the residue, the settling rows, the top-node difference after a full-scale step and the loss of the floating top nodes, which are the project's own. The trim range must cover the 7.81 mV stretch limit of the untrimmed offset at slow_cold, the corner with the smallest range, and keeps 15 % margin over 8 mV once the residual of the search is centred (design note "Wire loads of the schematic blocks"). The trim step, range and carry are at the comparator's pins, and every offset is at the converter's input, through the input gain measured in the same run. The offset step from trim word 31 to 32 must not be negative, because a sign-only search can stop far from the offset when the trim is not monotonic across that carry. The residue row compares the top-node difference before every decision, referred to the input, up to the first decision that the model and the transistors take differently, because codes of DC points can agree within 1 LSB even when the model is wrong by more (design review, findings R3-10 and R4-9). The trimmed offset is measured as a conversion sees it, with the top nodes floating on the array after the trim search, and referred to the converter's input. Devices are silent in an ngspice transient, so no transistor row includes noise.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 10 9 27

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
     - Run
   * - DNL, worst of 20 samples
     - 0.7 LSB
     - 0.431 LSB
     - 0.375 LSB
     - 0.542 LSB
     - model
     - CI
   * - INL (end-point), worst of 20 samples
     - 1.0 LSB
     - 0.440 LSB
     - 0.436 LSB
     - 0.562 LSB
     - model
     - CI
   * - SNDR at -1 dBFS and 1013 Hz, worst of 20 samples
     - 54 dB (58 dB stretch)
     - 59.51 dB
     - 59.58 dB
     - 58.96 dB
     - model
     - CI
   * - Comparator noise per decision, an estimate from .noise (R3-8)
     -
     - 0.090 to 0.095 mV
     - 0.068 to 0.071 mV
     - 0.122 to 0.131 mV
     - schematic
     - CI, model bench (note "Comparator noise")
   * - Loss of the floating top-node difference in one cycle at about 0.7 V apart (R4-11, R5-3)
     - 45 uV at fast_hot (project's row, open)
     - -32 to -28 uV
     - -35 to -34 uV
     - 123 to 187 uV
     - schematic
     - CI, model bench (note "Droop of the floating top nodes")
   * - Largest code error of eight DC inputs after calibration
     - 1 LSB at tt, 2 LSB at every corner
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted
     - CI
   * - Largest code difference, model against transistors, eight DC points
     - 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - model and extracted
     - CI
   * - Largest residue difference before every decision up to the first where they differ, noise-free model against transistors (R3-10, R4-9)
     - 0.1 LSB (project's row)
     - 0.0750 LSB
     - 0.0897 LSB
     - 0.0673 LSB
     - model and extracted
     - CI
   * - Clock cycles from reset release to cal_done
     - 64
     - 60
     - 60
     - 60
     - extracted
     - CI
   * - Top nodes topp, topn, lowest and highest, with the full-scale pair back to back (DR-1, R4-1)
     -
     - -0.149 to 1.128 V
     - -0.177 to 1.174 V
     - -0.097 to 1.039 V
     - extracted
     - CI
   * - LSB-segment top nodes lsbp, lsbn (DR-1)
     - inside the rails
     - 0.086 to 0.913 V
     - 0.085 to 0.915 V
     - 0.089 to 0.908 V
     - extracted
     - CI
   * - Mean power from vdd, vref and vcm over two conversions
     - 4 uW at tt
     - 1.033 uW
     -
     -
     - extracted, with the controller on transistors in its own deck
     - CI
   * - Top-node difference left at the sampling instant after a full-scale step, through the deck's own gain (R4-1, R5-2)
     - 0.1 LSB (project's row)
     - 0.0085 LSB
     - 0.0065 LSB
     - 0.0036 LSB
     - extracted
     - CI, top_switch bench
   * - The same over 20 samples, at 1.08 V and 1.32 V
     - 0.1 LSB
     -
     - 0.0005 to 0.083 LSB at 1.08 V, 0.0098 to 0.858 LSB at 1.32 V (not met)
     - 0.0012 to 0.077 LSB at 1.32 V, 0.0009 to 0.040 LSB at 1.08 V
     - extracted
     - ``signoff sim signoff/shale_split.toml top_switch --corner C --samples 20 -j 1`` with ``--at vdd=V``, 2026-12-26 (note "Top nodes after a full-scale step")
   * - Droop of the top switches and top_short over ten floating cycles, through the deck's own gain
     - 0.25 LSB at fast_hot
     - 0.024 LSB
     - 0.0033 LSB
     - 0.269 LSB (not met)
     - extracted
     - CI, top_switch bench
   * - Slowest settling of a plate to 0.2 mV after its driver switches
     - 833 ns (project's row)
     - 31 ns
     - 201 ns
     - 22 ns
     - extracted
     - CI, bit_driver bench
   * - Slowest settling of a plate to 0.2 mV of its input while tracking
     - 2500 ns (project's row)
     - 152 ns
     - 984 ns
     - 55 ns
     - extracted
     - CI, sample_switch bench
   * - Failed checks of the logic bench around the model, RTL and gates
     - 0
     - 0
     -
     -
     - model
     - CI
   * - Controller outputs unknown after reset, RTL and gates in Icarus
     - 0
     - 0
     -
     -
     - RTL and gates
     - CI
   * - Route violations of the controller in the kit's OpenROAD flow
     - 0
     - 0
     -
     -
     - layout
     - CI
   * - Worst setup and hold slack, slow and fast corners with a 5 % derate
     - 0 ns
     - setup 48.65 ns, hold 0.124 ns
     -
     -
     - layout
     - CI
   * - Largest weight error of a bit or the LSB segment at the MSB top node, gain removed (R3-6)
     - 0.1 LSB
     - 0.032 LSB
     - 0.028 LSB
     - 0.041 LSB
     - extracted
     - CI
   * - DRC (both kit decks), LVS, area of sar_cdac
     - 0 errors, match
     - 0 errors, match, 11443 um^2
     -
     -
     - layout
     - CI
   * - Comparator offset after the trim search, floating top nodes, at the input, worst of 20 (R4-8, R5-4)
     - 0.977 mV
     - 0.508 mV
     - 0.617 mV
     - 0.570 mV
     - extracted
     - CI
   * - Comparator offset after the model's own noisy trim search, at the input, worst of 20
     -
     - 0.291 mV
     - 0.277 mV
     - 0.316 mV
     - model
     - CI
   * - Comparator offset before trim, at the input, worst of 20 (R5-1)
     - 7.81 mV (stretch)
     - 2.30 mV
     - 2.15 mV
     - 2.58 mV
     - schematic
     - CI
   * - Input gain from the MSB plates to the comparator's inputs
     -
     - 0.733
     - 0.741 to 0.742
     - 0.723
     - extracted
     - CI, comparator_trim's floating deck
   * - Trim step, at the comparator's pins (DR-2, R5-4)
     - 0.45 mV at fast_hot
     - 0.379 to 0.381 mV
     - 0.317 to 0.320 mV
     - 0.438 to 0.442 mV
     - schematic
     - CI
   * - Trim range, each side, at the comparator's pins (DR-2, R4-4)
     - 8 mV, and 9.2 mV with 15 % margin (project's rows)
     - 11.93 to 12.01 mV
     - 9.98 to 10.07 mV
     - 13.80 to 13.91 mV
     - schematic
     - CI
   * - Local step across the 31-to-32 carry, at the pins (DR-3)
     - above 0
     - 0.305 to 0.430 mV
     - 0.273 to 0.383 mV
     - 0.352 to 0.445 mV
     - schematic
     - CI
   * - Comparator energy per decision
     -
     - 0.335 to 0.379 pJ
     - 0.312 to 0.344 pJ
     - 0.554 to 0.575 pJ
     - schematic
     - CI
   * - Comparator decision time
     -
     - 54 to 60 ns
     - 118 to 131 ns
     - 30 to 34 ns
     - schematic
     - CI
   * - Offset with the trim word held from -20 C to 85 C and back, at the input, worst of 20 and the nominal run each way
     - 0.977 mV
     - 0.991 mV
     - 1.148 mV
     - 1.048 mV
     - schematic, inputs driven
     - ``make trim-drift CORNER=C``, 2026-12-26 (note "Trim word held across temperature"); a part stays within 0.977 mV only inside the recalibration interval below

The eight DC inputs converted to their ideal codes at every corner, the full-scale pair of codes 31 and 992 back to back. Of the 1.033 uW at tt the controller on transistors draws the larger part, and the power is the sum of two decks that run side by side, one with the conversions and one with the controller alone on transistors (design note "Power of the converter"). The top nodes leave the rails for a moment at the start of tracking after a full-scale step, when the plates leave the last code, and are back at vcm well before the sampling instant. At fast_hot the floating top nodes lose 123 uV to 187 uV of their difference each cycle at 0.7 V apart, mostly through the gates of the comparator's input pair and through top_short, and the model takes this loss from a transistor run of the same corner and sample. The logic and flow rows have no transistor corner, and the flow times its own slow and fast corners in one run, so their figures stand in the tt column.

A run that ngspice stops with "timestep too small" is repeated with the next solver setting of its bench, and only such a run. Each bench prints the setting that gave its figures (design note "Comparator decisions in ngspice").

.. list-table:: Runs
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Command and conditions
   * - CI
     - ``signoff run signoff/shale_split.toml`` and ``signoff run signoff/sar_cdac.toml`` within ``.ci/run`` on a clean clone, 2026-12-26, at commit c8b0da0, with 20 mismatch samples at each corner for the rows that have them
   * - trim drift
     - ``make trim-drift CORNER=C`` at tt, slow_cold and fast_hot, 2026-12-26, 20 samples and the nominal run each way, every offset at the input (design note "Trim word held across temperature")

The real-number model
---------------------

Records too long for a transistor simulation use a real-number SystemVerilog model of the analog blocks, which is driven by the controller RTL and compiled by Verilator (``make model``). For each of the 20 mismatch samples at each corner, the model bench first runs three block simulations side by side, and then converts a ramp and a sine with the parameters they give. The ramp holds 72 ideal hits a code (74,880 conversions) and gives DNL from the code histogram and end-point INL. The sine is a coherent record of 4096 conversions with 83 cycles at -1 dBFS (1013 Hz at 50 kS/s), and SNDR is taken from its spectrum with no window.

.. list-table::
   :header-rows: 1
   :widths: 14 38 48

   * - Module
     - Models
     - Parameters and their source
   * - sar_cdac
     - Both top nodes. Each node is held at vcm while top_en is high. At the fall of top_en it keeps vcm plus a kT/C draw from its capacitance, and it then moves by each plate's weight times that plate's step from its level at the sampling instant. At each rising clock edge while the nodes float, their difference loses the droop of one cycle.
     - The weight of each of the 20 plates at topp and at topn comes from an AC run at 1 MHz on the extracted array of the same sample loaded as in the converter (the comparator with both trim arrays, the four top switches and top_short open, and the top level's wire loads on the top and LSB nodes), with one bus driven while the others are held at vcm. The input gain is measured again with the top nodes held apart by up to 0.9 V, because the comparator's input capacitance follows their voltages, and the model bends the top-node difference to match. The capacitance of each top node for kT/C comes from an AC current into that node in the same network, and the temperature is that of the corner. The droop of one cycle comes from a transient of the same loaded array floating for twelve cycles at four differences of the top nodes, with the comparator clocked as in a conversion.
   * - bit_driver
     - One bottom plate at vref, ground or vcm, or at the input while it tracks.
     - vref and vcm are the reference levels of the corner.
   * - comparator
     - One decision at each rise of comp_clk, held until the next, with a Gaussian noise draw on every decision.
     - The offset at trim word 0 comes from a transistor run of the comparator and both trim arrays of the same sample. The noise is an estimate from .noise. The white input-referred density of the pair, biased at its mid-integration current with the latch held in reset, is integrated over a bandwidth of 1 / (2 T_int), where the integration time T_int comes from a transient at the same corner.
   * - trim_array
     - The offset shift of each trim bit.
     - Bits 0 to 4 share the measured step from word 0 to word 31 in binary proportion, and bit 5 carries the step from word 0 to word 32, so the carry from 31 to 32 is the one measured on transistors. The offsets at words 0, 31, 32 and 63 come from the same transistor run, and word 63 checks the binary split.
   * - shale_split
     - The top level, with rtl/sar_ctrl.sv as the controller.
     -

The trim search runs in the model itself, through the controller RTL, with noise on every decision, so each record starts from the trim word that a noisy search finds. The bench prints that word and the offset it leaves. Noise draws use fixed seeds taken from the mismatch sample. For the comparison with the transistors on the DC points, the model converts the points once with noise and once without, and the noise-free run gives the residue before the last decision. Settling, charge injection, kickback and the source resistance of the references are not modelled, so their effect on the codes shows only in the transistor rows. Leakage enters the model only as the droop of the top-node difference.

Stability and start-up
----------------------

Shale-split contains no feedback amplifier and no self-biased block, so no stability or start-up row applies.

Plots
-----

.. figure:: plots/linearity.png
   :alt: DNL and INL against code

   DNL and end-point INL of a mismatch sample with the largest DNL of all three corners (fast_hot sample 17, which ties with sample 12), from the model, made by ``make plots`` (tools/datasheet_plots.py) from the output folder of ``signoff run signoff/shale_split.toml`` in the CI run (``.ci/run`` on a clean clone at commit c8b0da0, 2026-12-26). The narrow code at 511 is the droop of the floating top nodes at mid-scale.

.. figure:: plots/spectrum.png
   :alt: output spectrum of a -1 dBFS sine

   Output spectrum of the 4096-point sine at -1 dBFS of the mismatch sample with the lowest SNDR of all three corners (fast_hot sample 20), from the model, made by ``make plots`` from the output folder of the same run.

.. figure:: plots/offset_trimmed.png
   :alt: trimmed comparator offset against mismatch sample at each corner

   Comparator offset after the trim search for each mismatch sample at tt, slow_cold and fast_hot, with the top nodes floating on the extracted array and referred to the input, made by ``make plots`` from the output folder of the same run, in which every sample at every corner completed.

.. figure:: plots/sar_cdac_layout.png
   :alt: drawn split array

   The drawn split array sar_cdac (11443 um²), with the LSB rows and bridges at the centre and the ring of dummy units, drawn by ``make layout`` and pictured by tools/layout_plot.py with the kit's layer colours, as checked by the array sign-off.
