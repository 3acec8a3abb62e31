# Comparator noise

The comparator integrates the input pair's current on ia and ib from the clock's rise until the detector releases the latch, so its noise is that of an integrator over a fixed window and not that of an amplifier in steady state. With a one-sided white input-referred density Sv and an integration time T_int, the rms noise of one decision, referred to the input, is sqrt(Sv / (2 T_int)). ngspice's devices are silent in transient and it has no periodic noise analysis, so every figure here is an estimate from .noise.

## Method

benches/comparator_noise.py takes the two terms from two ordinary ngspice runs on the comparator with both trim arrays at word 31 (31 units on ia, 32 on ib).

The transient runs three cycles of the converter's clock (1.667 us, 828 ns high) through the kit buffer, with a step ceiling of 2 ns, with the inputs at vcm = 0.5 V and 0.5 mV apart, each through 1 kOhm with 0.85 pF to vcm. T_int runs from v(clk) rising through half the supply to v(xcomp.fire) rising through half the supply in the third cycle, and the second cycle must agree within 2 %. Fire is taken as the end of integration because it switches on the latch foot, and the latch then regenerates from the difference of ia and ib. The detector's own node (armed) falls about 0.6 ns earlier at tt. At T_int / 2 the bench reads v(ia), v(ib) and the drain current of each pair device.

The .noise run holds the clock high and holds ia and ib at those voltages with DC sources. A current-controlled voltage source of 1 MOhm turns each source's current into a voltage, and the output is the difference of the two. Voltage sources and controlled sources make no noise in ngspice, so the output density is that of the pair's differential current alone. The input is a differential source split onto inp and inn by two voltage-controlled sources, without the 1 kOhm resistors, because their noise is not the comparator's and the model adds the sampled kT/C of the top nodes on its own. A source of 0 V on the comparator's fire node holds the detector before it fires, as it is all through integration, so the latch stays precharged, ready stays high and the tail stays on (design review R4-10). Node sets start the rest of the operating point in the integrating state. The run fails unless fire is low, both latch nodes are above half the supply, the tail gate is low and the held currents add up to the transient's pair current within 5 %.

Without the source, the held point depended on the latch. With the clock high and ia and ib held below the detector's threshold, the detector's armed node has two stable states, and node sets alone only pick the starting guess. The operating point settled with fire high on slow_cold sample 6 of the model bench (2026-12-25), where the tail stayed on, and on a fresh draw of 20 samples at slow_cold it settled so on 4 samples with the latch resolved, ready low and the tail off, so that the run refused them ("the tail is off"). The source draws the fire inverter's current when that inverter would pull fire high, and sits outside the path of the pair's current, so it adds no noise to the readout.

The second draw of the note "Real-number model" (`--seed 7`, samples 70001 to 70020 at slow_cold, 2026-12-26) did not reproduce the released held point. Run through the first solver setting alone, the noise run without the source and with it gave the same figure on the 18 samples whose transient completed (0.0704 to 0.0743 mV, within 0.0001 mV of each other). The transient of samples 70002 and 70011 stopped at a clock edge with that setting when it started from an operating point, and both completed when it started from the sources (uic), as it now does.

The density is read over the decade from 1 / (10 T_int) to 1 / T_int, where the integration's sinc response weighs it, at 10 points a decade. The power density must stay within 10 % over that decade, or the run fails, and the figure is its rms mean. The .noise run uses ngspice's own solver, because KLU breaks .noise. A transient that stops with "timestep too small" runs again with the next of comparator_trim's three solver settings, and the bench prints the setting of its figures.

Integrating the same output density from 1 kHz to 1 GHz gives 0.69 mV at tt, 0.70 mV at slow_cold and 0.73 mV at fast_hot, about six to ten times the figures below.

| Figure | Unit | Content |
| --- | --- | --- |
| density_nv | nV/sqrt(Hz) | white input-referred density, differential |
| integration_ns | ns | T_int, clock rise to fire |
| pair_current_ua | uA | current of both pair devices at T_int / 2 |
| noise_mv | mV | sqrt(Sv / (2 T_int)), rms at the input |
| solver_setting | | place of the transient's solver setting in comparator_trim's list |

Another bench calls `comparator_noise.estimate(directory, header, netlist, vdd)`, which returns these figures in a dict.

## Resistor check

The readout was checked on two resistors of value R, from inp to ia and from inn to ib, in place of the pair, with the same drive, held nodes and readout. The differential current noise is 8kT/R and the transconductance 1/R, so the input-referred density must be 4kT(2R). At 27 C the readout gave it within 2e-6 for R of 1 kOhm, 10 kOhm and 100 kOhm, and tests/test_comparator_noise.py runs it at 1 kOhm and 100 kOhm with a tolerance of 1 %.

## Results

Schematic comparator and trim arrays, nominal devices, `python3 benches/comparator_noise.py` run by `signoff sim ... --corner C --samples 0` on 2026-12-25 through a bench entry of its own that was not kept in signoff/shale_split.toml (the model bench calls the same module for every sample). Each corner took about 4 s. The figures are estimates from .noise.

| Corner | T_int | Pair current at T_int / 2 | Density | Noise per decision | Solver setting |
| --- | --- | --- | --- | --- | --- |
| tt | 50.26 ns | 2.887 uA | 29.86 nV/sqrt(Hz) | 0.094 mV | 1 |
| slow_cold | 109.92 ns | 1.602 uA | 33.37 nV/sqrt(Hz) | 0.071 mV | 1 |
| fast_hot | 27.97 ns | 4.077 uA | 30.19 nV/sqrt(Hz) | 0.128 mV | 1 |

Every figure is below the architecture's 0.30 mV for comparator noise.

The run first used comparator_trim's search clock (300 ns, 225 ns high). With the 12u/0.9u pair (note "Droop of the floating top nodes") the decision at slow_cold outlasts that high phase, and the run failed ("measure fire2 failed"). On the converter's clock, steps of up to 10 ns then moved fire by up to 5 ns from one cycle to the next at tt (106.2 ns and 110.9 ns), and the check of the last two cycles refused the run. With the 2 ns ceiling the second to sixth cycles agreed within 0.02 ns. The final comparator then gave the following, nominal devices, `python3 benches/comparator_noise.py` on the header and netlist of comparator_trim's run of each corner, 2026-12-26.

| Corner | T_int | Pair current at T_int / 2 | Density | Noise per decision | Solver setting |
| --- | --- | --- | --- | --- | --- |
| tt | 110.89 ns | 1.388 uA | 46.01 nV/sqrt(Hz) | 0.098 mV | 1 |
| slow_cold | 245.56 ns | 0.759 uA | 50.75 nV/sqrt(Hz) | 0.072 mV | 1 |
| fast_hot | 61.22 ns | 1.968 uA | 46.86 nV/sqrt(Hz) | 0.134 mV | 1 |

The density is flat within the 10 % of the run at every corner, and the held point keeps the fire source, so it does not depend on the latch's state. Each of the three solver settings, run alone at each corner, gave the same figures within 0.02 %. At tt a 0.2 ns step ceiling moved T_int by 0.06 %.

## Limits of the estimate

The pair's current settles about 5 ns after the clock's rise at tt, while the tail node charges, so T_int includes a few nanoseconds in which little is integrated. The figure may therefore read about 5 % low.

Flicker noise is left out. The density rises as 1/f below about 0.1 MHz (the corner lies near 90 kHz at tt). Weighted by the integration's sinc response and extended as 1/f down to 12 Hz (one 4096-point record at 50 kS/s), it adds about 0.03 mV in quadrature at every corner, about 5 % of the figure at tt.

Also left out are the kT/C noise that the reset leaves on ia and ib, the latch's own noise and the noise of the source resistors. Only nominal devices were run. The pair current is read from the schematic's device names (xcomp.xmina and xcomp.xminb), which an extracted comparator would not keep.

## Input pair size

A noise per decision of this kind goes as the square root of the pair's Id/gm divided by the charge that it integrates (node capacitance times the swing at fire). A smaller or longer pair therefore raises it only as far as its overdrive allows, and the tail current falls as the pair takes more gate voltage, which lengthens T_int. Scratch copies of the comparator with other pair sizes, run through the same bench at tt and fast_hot on 2026-12-25 and not committed, gave the following.

| Pair size (both devices) | noise_mv at tt | noise_mv at fast_hot |
| --- | --- | --- |
| w=32u l=0.4u ng=8 (as drawn) | 0.094 | 0.128 |
| w=0.5u l=4u ng=1 | 0.242 (2.6 times) | 0.367 (2.9 times) |
| w=0.5u l=6u ng=1 | 0.249 (2.6 times) | 0.380 (3.0 times) |
| w=0.5u l=8u ng=1 | 0.253 (2.7 times) | fails, 13.8 % spread |
| w=0.3u l=4u ng=1 | fails, 11.7 % spread | 0.403 (3.2 times) |
| w=0.25u l=4u ng=1 | fails, 14.0 % spread | fails, 10.0 % spread |
| w=0.15u l=4u ng=1 | fails, fire does not rise within the high phase | fails, 16.6 % spread |
| w=2u l=0.13u ng=1 | fails, 123 % spread | fails, 78 % spread |
| w=3.2u l=0.4u ng=8 | fails, 24.5 % spread | fails, 14.5 % spread |
| w=32u l=4u ng=8 | fails, held current 7 % above the transient's | fails, held current 24 % above the transient's |

The runs that fail on spread carry flicker noise, or a roll-off from gate capacitance, inside the integration's decade, where sqrt(Sv / (2 T_int)) no longer holds. With the long pair the tail node is still charging at T_int / 2, so the held point is not the integrating one.

The 12u/0.9u pair was not kept, and the noise run stays on the converter's clock with its 2 ns ceiling for the kept 24u/0.45u pair with ia and ib held after the decision. On nominal devices it gave 0.092 mV per decision at tt (T_int 56.1 ns, 30.7 nV/sqrt(Hz)), 0.069 mV at slow_cold (123.7 ns, 34.3 nV/sqrt(Hz)) and 0.125 mV at fast_hot (30.9 ns, 31.1 nV/sqrt(Hz)), each on the first setting (`signoff sim signoff/shale_split.toml model --corner C --samples 0`, 2026-12-26).

