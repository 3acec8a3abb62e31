.subckt comparator inp inn clk outp outn ia ib vdd vss

* clock
xmclkp clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmclkn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tail gate: on while clk = 1 and neither set input has switched
* the tail opens only once the latch has resolved, so ia and ib stop short of vdd without leaving the latch half decided
xmrdp1 ready setp rd1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmrdp2 rd1 setn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmrdn1 ready setp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrdn2 ready setn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtgp1 tailg clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtgp2 tailg ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtgn1 tailg clk tg1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmtgn2 tg1 ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmdecp decided ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdecn decided ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* preamp
xmtail cs tailg vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long channel: limits the tail current, so the pair stays in weak inversion at fast_hot
xmina ia inn cs vdd sg13_lv_pmos w=24u l=0.45u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* w/l of 53: weak inversion at every corner. no wider, because the gate leakage that droops the
* floating top nodes at fast_hot goes with the width, and no shorter, because the flicker noise of a
* smaller gate bends the noise density that the model's noise estimate takes as white. 0.7 mv vt sigma
xminb ib inp cs vdd sg13_lv_pmos w=24u l=0.45u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xmrsta ia clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrstb ib clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integration nodes held at ground from the decision to the clock's fall
* with the drains of the pair at ground, its gate edges leak less into the floating top nodes.
* long and narrow: a 0.5/0.13 um switch pulled ia and ib down in under a nanosecond, and the kick
* through the pair's overlap stopped ngspice with timestep too small at the inputs
xmholda ia decided vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmholdb ib decided vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch
* lp, ln, sa and sb are held at vdd until fire and foot is grounded in reset. left floating, they
* drifted above vdd and the transient aborted with timestep too small
xmprea lp fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpreb ln fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpresa sa fire vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpresb sb fire vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlpa lp ln vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlpb ln lp vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlna lp ln sa vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlnb ln lp sb vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlia sa ia foot vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* long: 2.8 mv vt sigma, divided by the preamp gain
xmlib sb ib foot vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfoot foot fire vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfootrst foot clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch hold
* the held integration nodes turn off the latch inputs, so sa and sb are grounded instead and the latch
* keeps its decision as a static pair of inverters. the clock device opens the hold at the fall, before
* the precharge starts, so no current flows from the precharge devices
xmhsa sa decided hs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhsb sb decided hs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhsc hs clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch release
* the foot switches on with a sharp edge once ia or ib passes the detector threshold. a latch that
* starts gradually as ia and ib rise is held at its balanced point in ngspice, because gear steps
* longer than its time constant damp the regeneration
xmarm armed clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkeep armed trip vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* long: holds armed at vdd against clock feedthrough, weak against the sense devices
xmsensea armed ia vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsenseb armed ib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtripp trip armed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmtripn trip armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* keeps armed low once tripped, since the held integration nodes turn the sense devices off
xmkeepn armed trip kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkeepc kn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmfirebp fireb trip vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmfirebn fireb trip vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmfirep fire fireb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmfiren fire fireb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* latch node buffers
* the sr latch loads its set and reset inputs by state, so it hangs on inverters to keep the last decision out of the next
* low threshold: a latch node hovering near mid-rail must not count as a decision
xmbpp setp lp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbpn setp lp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbnp setn ln vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbnn setn ln vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output sr latch
xmsp1 sp1 setn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsp2 outp outn sp1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsn1 outp setn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn2 outp outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp3 sn1 setp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsp4 outn outp sn1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsn3 outn setp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn4 outn outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
* metal2 of minimum width: 73.4 af/um alone, 267.9 af/um beside one neighbour at minimum space
* integration nodes, 55 um along the trim array beside its plates
cwia ia vss 14.7f
cwib ib vss 14.7f
* integration nodes inside the comparator, until it is drawn
* drain straps across the common-centroid pair, 15 um beside the other side's strap
cwstrapa ia vss 4.02f
cwstrapb ib vss 4.02f
* to the latch inputs, 10 um side by side
cwlatcha ia vss 2.68f
cwlatchb ib vss 2.68f
* to the detector, reset and hold switches, 10 um alone
cwswitcha ia vss 0.73f
cwswitchb ib vss 0.73f
* latch nodes, 10 um each, cross-coupled pair side by side
cwlp lp vss 2.7f
cwln ln vss 2.7f
* latch sources and set lines, 5 um and 10 um alone
cwsa sa vss 0.37f
cwsb sb vss 0.37f
cwsetp setp vss 0.73f
cwsetn setn vss 0.73f
* tail node across the pair's fingers, 10 um alone
cwcs cs vss 0.73f
* decision line to the hold switches, 10 um alone
cwdecided decided vss 0.73f

.ends comparator
