# Controller in the OpenROAD flow

benches/flow.py takes rtl/sar_ctrl.sv through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2) with `make finish`, from synthesis to the final report, and prints the three figures of the flow rows. The design configuration, the SDC and the flow's hook scripts are in flow/sar_ctrl/. The flow runs in the folder orfs/ of the run folder ($SIGNOFF_DIR, or the one given by `--work`), which is emptied first, and nothing is written into the repository or into $FLOW_HOME. The flow's own `make lvs` fails as installed and is not called.

```
signoff sim signoff/shale_split.toml flow --out build/flow
python3 benches/flow.py --work build/flow
```

The flow synthesizes the RTL with its own Yosys script through the slang front end. Its netlist enables flops with multiplexers and holds no kit clock gate (the platform lists sg13g2_lgcp_1 among the cells not to be used), so it is not the netlist that `make synth` writes for the transistor-level benches.

## Figures

| Figure | Read from | Meaning |
| --- | --- | --- |
| route_violations | logs/.../5_2_route.json | DRC errors left by the detailed router plus nets that break the antenna rule after its repair |
| setup_slack_ns | logs/.../6_report.log | worst setup or recovery slack of any path group at the slow and the fast corner |
| hold_slack_ns | logs/.../6_report.log | worst hold or removal slack of any path group at the slow and the fast corner |

The final report extracts the routed design with the platform's RCX rules, and corner_slack.tcl then prints the worst path of each group at each corner from the same session. The slacks are rounded down to 0.1 ps, so that a slack just below zero never prints as zero. The script also reads the SDC that the final report loaded (results/.../6_1_fill.sdc) and fails unless it holds the derates 0.95 early and 1.05 late. It exits non-zero when make fails or when a count, a corner, a check or a derate is missing or can't be read.

## Settings

| Variable | Value | Reason |
| --- | --- | --- |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | the stock flow repairs a single corner otherwise |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims above zero at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.6 | room for the clock tree and repair buffers |
| MAKE_TRACKS | 0.48 um across and 0.42 um up on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | global routing leaves 30 % of each layer to the detailed router |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 holds on the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, post_cts.tcl | repair runs once the tree is built, with the SDC read again and the clocks propagated |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| POST_FINAL_REPORT_TCL | corner_slack.tcl | worst path of each group at each corner |

The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads the SDC under the name SAR_CTRL_SDC. It sets clock_tree_built first, and the SDC then propagates the clocks. The platform takes the ABC clock period from a line `set clk_period` or from the first `-period` in the SDC, which is why the period is set through a variable of that name.

## Constraints

The clock clk has a period of 1666.67 ns. The 5 % derate is set in the SDC with `set_timing_derate -early 0.95` and `-late 1.05` on cells and nets. OpenSTA applies it at every corner, and each stage writes it into the SDC of the next.

The DAC settles in the half cycle after each rising edge, and the comparator decides in the half cycle after each falling edge. The logic is given the last 50 ns of each half cycle.

| Port | Constraint |
| --- | --- |
| comp | arrives at most 783.33 ns and at least 0 ns after the falling edge, because the comparator's output latch moves only while clk is low |
| rst_n | 0 ns after the rising edge, removal not checked, because release goes through the two-flop synchronizer |
| outputs | valid within 50 ns of the rising and of the falling edge, because top_en also moves on the falling edge through top_late, and 0 ns hold at both edges |
| inputs, outputs | driven by sg13g2_buf_4, loaded with 10 fF |

## Results

The run of 2026-12-25 (`signoff sim signoff/shale_split.toml flow`) met all three rows. It took 81 s of wall time with NUM_CORES = 2, of which the detailed router took 32 s. Three earlier runs on the same day, one of them through signoff sim and two of `python3 benches/flow.py`, gave the same figures and the same databases from 1_synth.odb on.

| Corner | Setup slack | Endpoint | Hold slack | Endpoint |
| --- | --- | --- | --- | --- |
| slow | 48.611 ns | mid[7] | 0.297 ns | run_n$_DFF_PN0_/D |
| fast | 49.441 ns | mid[7] | 0.125 ns | run_n$_DFF_PN0_/D |

| Figure | Value |
| --- | --- |
| route_violations | 0 (135 after the first router iteration, 0 after the fourth) |
| setup_slack_ns | 48.6107 |
| hold_slack_ns | 0.1247 |
| cells after synthesis | 252, of which 52 flops |
| die | 158.7 um x 158.7 um, 35 % of the core used in the final design |

## Caveats

OpenSTA reported no clock gating check on the gate that forms comp_clk, although its gating checks were enabled. Its enable comp_en must reach the gate after the rising edge of clk does, or comp_clk glitches, and the flow checks comp_clk only against the ideal edges of clk at the port. report_checks on the final design of the run above, in a separate OpenROAD session with both corners, the final SDC and the extracted parasitics, put the earliest comp_en at the gate 0.22 ns after the latest clk edge there at the fast corner and 0.54 ns after it at the slow corner.

The fill cells are placed after detailed routing, so route_violations counts the routed design before they go in. sg13g2_fill_1 and sg13g2_fill_2 carry only the supply rails.
