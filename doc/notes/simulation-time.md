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

At 42 s a microsecond, the 272.5 us of reset, calibration and eight conversions would take more than three hours at one corner with the controller on transistors, against 15 minutes. So adc_dc runs the controller's gates in Icarus through d_cosim for the DC points, while the kit buffers that drive the analog blocks stay on transistors. The power deck keeps the controller on transistors over reset, calibration and two conversions (144 us), which takes close to two hours. CI therefore leaves it out (the variable power of signoff/shale_split.toml is "no"), and `make adc-dc` runs it.

Each time above was measured once on this machine's 8 cores with other simulations running beside it, so it is a guide and not a bound.
