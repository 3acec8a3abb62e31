# Operating point of the split array

The array's top and LSB nodes have no DC path but the switch leakage, so in benches/unit/sar_cdac.sp ngspice's gmin and source stepping both failed and the operating point fell back to a transient one. The array therefore carries 10 GOhm from each top and LSB node to vss, which lets the operating point converge and moves the weights by less than 1e-5. In the whole circuit at tt the operating point still falls back to ngspice's transient method (adc_dc conversions log at tt). The circuit starts in reset, the controller discards its first comparison after reset, and no code is taken before calibration ends, so no figure rests on that starting state.

A size written as `w={wn}u` in ngspice is read in metres. The circuits write `{wn*1e-6}`.
