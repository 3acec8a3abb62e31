# Top switch leakage at fast_hot

The top nodes float for ten cycles (16.7 us) and their differential droop must stay below 0.25 LSB (0.49 mV at the input) at fast_hot. The first top switch was a transmission gate of a three-high stack of 0.6 um NMOS and a two-high stack of 1 um PMOS. benches/unit/top_switch.sp at fast_hot gave 3.07 mV of droop with the node held 0.5 V from vcm.

Cause: with the node at 0 V the off NMOS has zero gate-source voltage, and sg13_lv NMOS leaks about 1 nA/um there at ff and 85 C. Stacking cut this only two to four times. A longer channel made it worse, because the long sg13_lv NMOS has the lower threshold (8.2 nA/um at 0.5 um against 0.98 nA/um at 0.13 um), so every switch keeps the minimum length.

Fix: the top switch is an NMOS on the top node in series with a PMOS on the vcm side. When it is open, the node between them floats to where both devices are off with reverse gate drive. The PMOS sits in its own n-well tied to vcm, so it has no body effect and still passes vcm at slow_cold. Droop at fast_hot fell to 0.374 mV (0.240 mV at ff, 85 C, 1.08 V). This departs from a transmission gate in form, and the design review table ("Design review" in doc) records it.

Two further trials failed. A half-size dummy against charge injection cut injection to -0.23 mV, but its gate leakage with the gate at vdd raised droop to 3.3 mV. A PMOS of 1.5 um leaked 10 pA/um through its gate into the node (0.45 mV), while 1.0 um settled too slowly at slow_cold (2.17 us), so the PMOS is 1.2 um.

## Droop with top_short

benches/unit/top_switch.sp is now the bench top_switch of signoff/shale_split.toml, which supplies the kit, corner and cells, and it holds top_short across the top nodes of its droop group (note "Top nodes after a full-scale step"). In that deck, `signoff sim signoff/shale_split.toml top_switch --corner fast_hot` on 2026-12-26 gave 0.302 mV (0.154 LSB) of droop with the top switches alone and 0.430 mV (0.220 LSB) with top_short, against the budget of 0.49 mV (0.25 LSB). With `--at vdd=1.08` the same runs gave 0.229 mV and 0.421 mV. The node held at 0 V takes most of it (0.352 mV of single-ended droop on topn, against 0.052 mV on topp at 1.0 V, at 1.32 V).
