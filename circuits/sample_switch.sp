.subckt sample_switch in out en vdd vss

* enable inverter
* minimum: drives one pmos gate
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the nmos: balanced edges
xinvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* transmission gate
* wide: weak inversion near 0.5 v at slow_cold, where both devices carry the final settling
xn out en in vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* twice the nmos: the pmos is the weaker device at mid swing
xp out enb in vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
* metal2 of minimum width alone, 73 af/um: enable line of 5 um to the pmos gate
cwenb enb vss 0.37f
.ends sample_switch
