.subckt bit_driver plate vref vcm hi mid lo vdd vss
* sized for the 16-unit plate, the smaller plates share it and settle sooner

* gate inverters for hi and mid
* minimum: each drives one pmos gate
xhin hib hi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the nmos: balanced edges
xhip hib hi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same as xhin
xmin midb mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same as xhip
xmip midb mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* plate to vref
* 1 v of source-gate voltage, so a narrow device settles 16 units in tens of ns
xhi plate hib vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* plate to ground
* full gate drive: settles 16 units in about 15 ns at slow_cold
xlo plate lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* plate to vcm
* wide: weak inversion at 0.5 v at slow_cold sets the final settling
xmidn plate mid vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pulls a plate down from vref quickly
xmidp plate midb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
* metal2 of minimum width alone, 73 af/um: gate lines of 5 um to the plate switches
cwhib hib vss 0.37f
cwmidb midb vss 0.37f
* plate node across the four switches, 8 um
cwplate plate vss 0.59f
.ends bit_driver
