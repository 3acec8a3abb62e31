top_switch reset after a full-scale step, droop and leakage

* supplies and vcm through the bench's source resistance
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 1k
rvcmh vcmsrc vcmh 1k

* step: three conversions of full-scale inputs, +1.0 V, -1.0 V and +1.0 V, 20 us apart
* each conversion starts at its t0 with the plates leaving the last code for the input, tracks with
* top_en high for 2.5 us and jumps to the end state of its code at t2, in place of the bit decisions
.param tc=1.6667u
.param hi={vcm+0.5} lo={vcm-0.5}
.param t1=20u t2=40u
vten tenpwl 0 pwl(0 {vdd} 2.5u {vdd} 2.505u 0
+ {t1} 0 {t1+5n} {vdd} {t1+2.5u} {vdd} {t1+2.505u} 0
+ {t2} 0 {t2+5n} {vdd} {t2+2.5u} {vdd} {t2+2.505u} 0)
* takes top_en to 0 v during the gain runs, so that the switches are open as after the sampling instant
vtenopen tenin tenpwl dc 0
rten tenin tenbuf 1k
xbten ten tenbuf vdd 0 sg13g2_buf_4

* plate groups of each side: bits 8 to 4 (31 units), the sampling unit and the lsb segment
* p side: 1023 is up on every bit and 0 down on every bit
vpmsb pmsbs 0 pwl(0 {hi} {2*tc} {hi} {2*tc+5n} {vref}
+ {t1} {vref} {t1+5n} {lo} {t1+2*tc} {lo} {t1+2*tc+5n} 0
+ {t2} 0 {t2+5n} {hi})
vpsamp psamps 0 pwl(0 {hi} {2*tc} {hi} {2*tc+5n} {vcm}
+ {t1} {vcm} {t1+5n} {lo} {t1+2*tc} {lo} {t1+2*tc+5n} {vcm}
+ {t2} {vcm} {t2+5n} {hi})
vplsb plsbs 0 pwl(0 {vcm} {2*tc} {vcm} {2*tc+5n} {vref}
+ {t1} {vref} {t1+5n} {vcm} {t1+2*tc} {vcm} {t1+2*tc+5n} 0
+ {t2} 0 {t2+5n} {vcm})
* a differential ac source on the msb plates of both groups gives each network's input gain
rpmsb pmsbs pmsb 1k
rpsamp psamps psamp 1k
rplsb plsbs plsb 1k

* n side: the mirror image
vnmsb nmsbs 0 pwl(0 {lo} {2*tc} {lo} {2*tc+5n} 0
+ {t1} 0 {t1+5n} {hi} {t1+2*tc} {hi} {t1+2*tc+5n} {vref}
+ {t2} {vref} {t2+5n} {lo})
vnsamp nsamps 0 pwl(0 {lo} {2*tc} {lo} {2*tc+5n} {vcm}
+ {t1} {vcm} {t1+5n} {hi} {t1+2*tc} {hi} {t1+2*tc+5n} {vcm}
+ {t2} {vcm} {t2+5n} {lo})
vnlsb nlsbs 0 pwl(0 {vcm} {2*tc} {vcm} {2*tc+5n} 0
+ {t1} 0 {t1+5n} {vcm} {t1+2*tc} {vcm} {t1+2*tc+5n} {vref}
+ {t2} {vref} {t2+5n} {vcm})
rnmsb nmsbs nmsb 1k
rnsamp nsamps nsamp 1k
rnlsb nlsbs nlsb 1k

xdac topp topn lsbp lsbn pmsb pmsb pmsb pmsb pmsb psamp plsb plsb plsb plsb
+ nmsb nmsb nmsb nmsb nmsb nsamp nlsb nlsb nlsb nlsb vcm 0 sar_cdac
xtp topp vcm ten vdd 0 top_switch
xtn topn vcm ten vdd 0 top_switch
xtlp lsbp vcm ten vdd 0 top_switch
xtln lsbn vcm ten vdd 0 top_switch
xsm topp topn ten vdd 0 top_short

* comparator on the top nodes, idle as while tracking, trim word 32
xcmp topn topp 0 outp outn ia ib vdd 0 comparator
xtrima ia vdd 0 0 0 0 0 vdd vdd 0 trim_array
xtrimb ib 0 vdd vdd vdd vdd vdd 0 vdd 0 trim_array

* hold: switches open for ten cycles with the nodes at their extremes
xdach toppa topna lsbpa lsbna hmsbp hmsbp hmsbp hmsbp hmsbp hmsbp vcmh vcmh vcmh vcmh
+ hmsbn hmsbn hmsbn hmsbn hmsbn hmsbn vcmh vcmh vcmh vcmh vcmh 0 sar_cdac
vhmsbp hmsbp vcmh dc 0
vhmsbn hmsbn vcmh dc 0
xhtp toppa vcmh 0 vdd 0 top_switch
xhtn topna vcmh 0 vdd 0 top_switch
xhlp lsbpa vcmh 0 vdd 0 top_switch
xhln lsbna vcmh 0 vdd 0 top_switch
xhsm toppa topna 0 vdd 0 top_short
* dc paths of the floating nodes for the gain runs only, far above the reactance at 1 mhz
rgaintp topp vcm 1e18
rgaintn topn vcm 1e18
rgainlp lsbp vcm 1e18
rgainln lsbn vcm 1e18
rgainhp toppa vcmh 1e18
rgainhn topna vcmh 1e18
rgainhlp lsbpa vcmh 1e18
rgainhln lsbna vcmh 1e18
.ic v(toppa)=1.0 v(topna)=0 v(lsbpa)=0.94 v(lsbna)=0.06

* open switch with its node held at each extreme
vlk1 lk1 0 0
xlk1 lk1 vcmsrc 0 vdd 0 top_switch
vlk2 lk2 0 1.0
xlk2 lk2 vcmsrc 0 vdd 0 top_switch

.control
set noaskquit
set num_threads=1
let lsb = 2.0 / 1024

* input gain of each network, top switches open and top nodes near vcm
let supply = @vvdd[dc]
alter vtenopen dc = -$&supply
foreach resistor rgaintp rgaintn rgainlp rgainln rgainhp rgainhn rgainhlp rgainhln
  alter $resistor = 1e8
end
foreach source vpmsb vpsamp vhmsbp
  alter $source acmag = 0.5
end
foreach source vnmsb vnsamp vhmsbn
  alter $source acmag = -0.5
end
ac lin 1 1meg 1meg
let step_gain = abs(real(v(topn) - v(topp)))
let hold_gain = abs(real(v(topna) - v(toppa)))
echo "step_gain = $&step_gain"
echo "hold_gain = $&hold_gain"
set gainplot = $curplot
foreach source vpmsb vpsamp vhmsbp vnmsb vnsamp vhmsbn
  alter $source acmag = 0
end
foreach resistor rgaintp rgaintn rgainlp rgainln rgainhp rgainhn rgainhlp rgainhln
  alter $resistor = 1e18
end
alter vtenopen dc = 0

save vdd ten topp topn lsbp lsbn toppa topna vcmsrc i(vlk1) i(vlk2)
tran 10n 43u 0 20n
let step_gain = {$gainplot}.step_gain
let hold_gain = {$gainplot}.hold_gain

* droop over ten floating cycles
meas tran hold_start find v(toppa) at=0
meas tran hold_start_n find v(topna) at=0
meas tran hold_end find v(toppa) at=16.8u
meas tran hold_end_n find v(topna) at=16.8u
let droop_mv = abs((hold_start - hold_start_n) - (hold_end - hold_end_n)) / hold_gain * 1e3
let droop_lsb = droop_mv * 1e-3 / lsb
let droop_topp_mv = (hold_end - hold_start) * 1e3
let droop_topn_mv = (hold_end_n - hold_start_n) * 1e3
meas tran leak_low find i(vlk1) at=16.8u
meas tran leak_high find i(vlk2) at=16.8u
let leak_low_fa = abs(leak_low) * 1e15
let leak_high_fa = abs(leak_high) * 1e15

* top-node difference at each sampling instant, where the buffered top_en falls through vdd/2
let half = v(vdd)[0] / 2
meas tran sample_a when v(ten)=half fall=1
meas tran sample_b when v(ten)=half fall=2
meas tran sample_c when v(ten)=half fall=3
let diff = v(topp) - v(topn)
meas tran diff_a find diff at=sample_a
meas tran diff_b find diff at=sample_b
meas tran diff_c find diff at=sample_c
let diffl = v(lsbp) - v(lsbn)
meas tran lsb_b find diffl at=sample_b
meas tran lsb_c find diffl at=sample_c
let settled_lsb = abs(diff_a) / step_gain / lsb
let reset_down_lsb = abs(diff_b) / step_gain / lsb
let reset_up_lsb = abs(diff_c) / step_gain / lsb
let top_reset_lsb = reset_down_lsb
if reset_up_lsb > top_reset_lsb
  let top_reset_lsb = reset_up_lsb
end
let lsb_node_mv = abs(lsb_b) * 1e3
if abs(lsb_c) * 1e3 > lsb_node_mv
  let lsb_node_mv = abs(lsb_c) * 1e3
end

* kick of topp at each step, from vcm
meas tran kick_low min v(topp) from=20u to=20.2u
meas tran kick_high max v(topp) from=40u to=40.2u
let common = v(vcmsrc)[0]
let kick_down_mv = (kick_low - common) * 1e3
let kick_up_mv = (kick_high - common) * 1e3

* charge injection of the first opening, which starts from a settled node
meas tran before_p find v(topp) at=2.45u
meas tran after_p find v(topp) at=3.3u
meas tran before_n find v(topn) at=2.45u
meas tran after_n find v(topn) at=3.3u
let injection_p_mv = (after_p - before_p) * 1e3
let injection_n_mv = (after_n - before_n) * 1e3

echo "top_reset_lsb = $&top_reset_lsb"
echo "reset_down_lsb = $&reset_down_lsb"
echo "reset_up_lsb = $&reset_up_lsb"
echo "settled_lsb = $&settled_lsb"
echo "lsb_node_mv = $&lsb_node_mv"
echo "kick_down_mv = $&kick_down_mv"
echo "kick_up_mv = $&kick_up_mv"
echo "droop_mv = $&droop_mv"
echo "droop_lsb = $&droop_lsb"
echo "droop_topp_mv = $&droop_topp_mv"
echo "droop_topn_mv = $&droop_topn_mv"
echo "leak_low_fa = $&leak_low_fa"
echo "leak_high_fa = $&leak_high_fa"
echo "injection_p_mv = $&injection_p_mv"
echo "injection_n_mv = $&injection_n_mv"
.endc

.end
