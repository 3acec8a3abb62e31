.subckt trim_array node t5 t4 t3 t2 t1 t0 half vdd vss
* every cap is sized to exactly 2^i times the model value of bit 0's series and shunt caps
* bit on: series cap to vss. bit off: series cap in series with the shunt cap, which leaves 0.62 of it on node

* bit 5
xmsw5 x5 t5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
xcs5 node x5 cap_cmim w=1.14u l=38.0594u
xcx5 x5 vss cap_cmim w=1.665u l=37.4420u

* bit 4
xmsw4 x4 t4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcs4 node x4 cap_cmim w=1.14u l=19.0042u
xcx4 x4 vss cap_cmim w=1.665u l=18.6952u

* bit 3
xmsw3 x3 t3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcs3 node x3 cap_cmim w=1.14u l=9.4766u
xcx3 x3 vss cap_cmim w=1.665u l=9.3217u

* bit 2
xmsw2 x2 t2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcs2 node x2 cap_cmim w=1.14u l=4.7128u
xcx2 x2 vss cap_cmim w=1.665u l=4.6350u

* bit 1
xmsw1 x1 t1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcs1 node x1 cap_cmim w=1.14u l=2.3309u
xcx1 x1 vss cap_cmim w=1.665u l=2.2917u

* bit 0
xmsw0 x0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* smallest mim the rules allow: the step is 2.13 ff less 2.13 ff in series with the shunt.
* the shunt sets the step, 0.44 mv at fast_hot against the 0.45 mv that the residual allows
xcs0 node x0 cap_cmim w=1.14u l=1.14u
xcx0 x0 vss cap_cmim w=1.14u l=1.6362u

* half bit
* on after calibration only, in one of the two arrays. the search stops with its residual on one
* side of zero, up to a word step, and half a word step added once it is done centres that residual.
* a word step moves both arrays, so bit 0's unit on one array alone is half a word step
xmswh xh half vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsh node xh cap_cmim w=1.14u l=1.14u
xcxh xh vss cap_cmim w=1.14u l=1.6362u

.ends trim_array
