.subckt top_short topp topn en vdd vss

* enable inverter
* minimum: drives two pmos gates of minimum width
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the nmos: balanced edges
xinvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* two chains, each a pmos on one node in series with an nmos on the other
* after a full-scale step the high node is the pmos source and the low node the nmos source in one
* of them, so both conduct with full gate drive, while a switch to vcm has about 0.5 v at slow_cold
* while open the middle node floats to where both devices are off, as in top_switch
* minimum width: the pmos drain leaks about 16 pa/um into a node near 0 v at fast_hot
xpp pmid enb topp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnn pmid en topn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpn nmid enb topn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnp nmid en topp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends top_short
