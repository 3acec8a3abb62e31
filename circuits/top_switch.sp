.subckt top_switch top vcm en vdd vss

* enable inverter
* minimum: drives one pmos gate
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the nmos: balanced edges
xinvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* nmos on the top node, pmos on the vcm side, in series
* while open the middle node floats to where both devices are off, so neither
* extreme of the top node sees a device at zero gate-source voltage
* minimum length: longer nmos devices have a lower threshold here and leak more
xn top en mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* own n-well on vcm: no body effect, so it conducts in weak inversion at slow_cold
* its gate-induced drain leakage reaches the top node, which limits its width
xp mid enb vcm vcm sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends top_switch
