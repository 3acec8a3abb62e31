# Power of the converter

The whole circuit with the controller on transistors is far too slow for CI (note "Simulation time of the whole circuit"), so adc_dc takes power at tt from two decks that run side by side, each with its own part on transistors. power_uw is the sum of their mean power from vdd, vref and vcm over the same two whole conversions, from the rising edge that raises cal_done to the one that raises done for the second time. vcm counts at the magnitude of its current.

| Deck | On transistors | Counted |
| --- | --- | --- |
| conversions (the DC points) | every analog block and every kit buffer of circuits/shale_split.sp, the controller in d_cosim | vdd, vref and vcm |
| controller | the synthesised controller alone | the controller's vdd, and the charge of its clock, reset and comparator input pins drawn from vdd |

In the conversions deck the controller's gates draw nothing and its input pins load nothing, since d_cosim's bridges hold no charge. The controller deck adds exactly those currents. Its outputs are loaded by capacitors equal to the Liberty input capacitance of the kit buffers they drive in the top level, so the controller charges its loads as it does there, while the buffers themselves are counted once, in the conversions deck. The reset input comes through its kit buffer on a supply of its own, through a zero-volt probe. The clock source drives the controller's clock pins directly with 0.2 ns edges, and the charge that flows into them on rising edges counts at vdd, as the clock buffer would draw it. The comparator input is a source through a probe whose positive charge counts likewise.

The controller deck is fed a comparator pattern fixed before the run: a trim word of 37, with all nine votes of each trim bit agreeing, and then the bits of the ideal codes of the first two DC points. It calibrates at a 10 MHz clock and converts at the bench's 600 kHz clock, because only the conversions count and ngspice spends most of its time at clock edges. The bench fails unless cal_done rises on the 60th edge, the trim word is 37, both codes are the ideal ones, and done strobes bound the window in both decks.

## Settings of the controller deck

ngspice spends its time at clock edges, 50 to 60 time points an edge at 0.15 to 0.2 s each for the controller's 2720 MOSFETs at tt, and the load of the PSP devices takes about 80 % of it. The deck therefore calibrates at 10 MHz, where the edges come close together, and keeps the bench clock for the conversions that count. The runs below are decks of the controller alone at tt, made by benches/adc_power.py and run with ngspice in batch mode on 2026-12-25 beside other work on the machine, so their times are a guide.

| Deck | Result |
| --- | --- |
| clock through the bench's 1 kOhm into the kit clock buffer, 10, 50 and 200 ns ceilings, Sparse or KLU, trtol 7 or 1, abstol 1 pA or 100 pA | every run stopped at a clock edge between 2.5 and 5.8 us with "timestep too small", trouble with node clk |
| the same at a 50 ns ceiling, trtol 7 and trtol 1 | both stopped at the same edge, after 169 s and 172 s, so trtol 1 costs little here |
| 1 kOhm left out, kit clock buffer kept | 7 us completed at a 10 ns ceiling in 212 s; at a 100 or 300 ns ceiling, and at 10 ns over calibration cycles, it stopped at an output node or at the buffer's internal node |
| clock source on the controller's clock pins, 0.2 ns edges | every run completed |
| trtol 20 against 7 | 12 % fewer time points, supply current 1.4 % higher |
| trtol 70 against 7 | 2.4 times fewer time points, supply current 5 % lower and clock-pin charge 3 % higher, so not used |
| trapezoidal integration against gear | clock-pin charge 12 % higher, so not used |
| kit buffers on their own supply as output loads, against capacitors of their Liberty input capacitance | 9 % fewer time points with capacitors, supply current and clock-pin charge within 0.3 % |
| KLU against Sparse, 5 us at a 10 ns ceiling | 195 s against 162 s |

The deck in adc_dc uses Sparse, trtol 7, a 200 ns ceiling with a breakpoint 20 ns ahead of each edge of the bench clock, and the capacitor loads.

Calibration runs at ngspice's default reltol of 1e-3, and the header's 1e-4 returns a quarter of a calibration period before the edge that raises cal_done, so the two conversions that count run at the header's tolerances. Only the controller's state at the end of calibration matters, and the bench checks it (trim word 37, cal_done on the 60th edge). The analysis is a .tran line started by `run`, stopped by `stop when` at the switch, and resumed once the stop condition has been deleted, because an option set in the control block reaches that analysis on resume and not one that the tran command started. Calibration held 6807 of the 10939 time points of the deck before (adc_dc at tt, 2026-12-26). The deck as adc_dc writes it at tt, run with ngspice in batch mode on 2026-12-26, took 583 s and 7179 points against 970 s and 10939 (3186 points of calibration against 6807), and its controller power was 0.5988 uW against 0.5967 uW, 0.35 % higher (note "Simulation time of the whole circuit").

The whole circuit with the controller on transistors ran 3.4 us in 88 s at tt when it started from an operating point with reset asserted, at trtol 7 with KLU at 100 pA and the clock source straight on the clock buffer. With its earlier settings (supplies ramped from zero, trtol 1) it had not finished 5 us in 31 minutes. On the controller alone trtol 1 cost little, which points at the ramp from zero, but the whole circuit was not run with the ramp and trtol 7 to confirm it.

## Runs

`make split-check` runs the first five calibration cycles at the bench clock (rising edges 1 to 6 after reset release) three ways: the whole circuit with the controller on transistors, the conversions deck, and the controller deck fed the comparator output that the conversions deck recorded. It passes when the sum of the two decks lies within 1 % of the whole circuit. The whole circuit runs with each of adc_dc's solver settings in turn until ngspice does not stop it with "timestep too small", as every deck that clocks the comparator does.

| Run, tt | Whole circuit | Conversions deck | Controller deck | Sum against whole | Wall time |
| --- | --- | --- | --- | --- | --- |
| `make split-check`, 2026-12-25, first try | stopped: "timestep too small" at 7.50 us, trouble with node xadc.xbclk.net1 (KLU at 100 pA), and the check then had no rerun | | | no figure | |
| `make split-check`, 2026-12-25, with the solver settings in turn (adc_dc's first list) | 0.5765 uW (third setting, Sparse at 1 pA; KLU at 100 pA stopped at 7.50 us, Sparse at 100 pA at 5.84 us with trouble at node vref) | 0.1411 uW | 0.4383 uW | +0.503 % | 595 s for the make target; the whole circuit's third setting took 300 s |

So the two decks neither miss nor double-count a supply current to within 0.5 % over those cycles. The conversions deck and the controller deck ran at KLU with 100 pA and Sparse at ngspice's default abstol, so part of the 0.5 % may come from the settings and not from the split. adc_dc's list of solver settings changed after this run (note "Comparator decisions in ngspice"), and the conversions decks gained a source of breakpoints around each comparator decision; the check was not run again with either.

adc_dc at tt (`signoff sim signoff/shale_split.toml adc_dc --corner tt`, 2026-12-25, both conversions decks and the controller deck on their first setting) gave power_uw = 0.8945: 0.3039 uW for the analog blocks and kit buffers from the conversions deck and 0.5907 uW for the controller from its deck, against the limit of 4 uW. The controller deck took 1054 s and the bench 1055 s.

With the eight points in one conversions deck (note "Simulation time of the whole circuit"), the controller deck converts the first two points of that deck, -0.249 V and +0.294 V. `signoff sim signoff/shale_split.toml adc_dc --corner tt -j 1` on 2026-12-26 gave power_uw = 0.916: 0.3072 uW for the analog blocks and kit buffers and 0.6088 uW for the controller. The controller deck took 1127 s (1122 s of analysis), and the block runs of the model followed it.
