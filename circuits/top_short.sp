.subckt top_short topp topn en vdd vss

* enable inverter
* minimum: drives four small pmos gates
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the nmos: balanced edges
xinvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* two chains, each a pmos pair on one node in series with an nmos on the other
* after a full-scale step the high node is the pmos source and the low node the nmos source in one
* of them, so both conduct with full gate drive, while a switch to vcm has about 0.5 v at slow_cold
* while open the middle node floats to where both sides are off, as in top_switch
* a pmos on a node at 1.0 v sees only 80 mv of reverse gate drive at 1.08 v, which at ff and 85 c
* leaked 60 pa through one 0.15/0.13 device, so each side is two long devices in series
* narrow: the drain on a node near 0 v leaks about 16 pa/um at 1.32 v
xpp pstack enb topp vdd sg13_lv_pmos w=0.22u l=1u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xppb pmid enb pstack vdd sg13_lv_pmos w=0.22u l=1u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
* minimum: the pmos pair sets the current
xnn pmid en topn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* mirror of the chain above
xpn nstack enb topn vdd sg13_lv_pmos w=0.22u l=1u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xpnb nmid enb nstack vdd sg13_lv_pmos w=0.22u l=1u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xnp nmid en topp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends top_short
