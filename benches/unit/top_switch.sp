top_switch droop, settling and charge injection

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 85
.param vdd=1.32
.param vref=1.0 vcm=0.5

.include circuits/sar_cdac.sp
.include circuits/top_switch.sp

* supplies
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 {vcm}
rvcma vcmsrc vcma 1k
rvcmb vcmsrc vcmb 1k

* hold: switches open for ten cycles with the nodes at their extremes
xdaca toppa topna lsbpa lsbna vcma vcma vcma vcma vcma vcma vcma vcma vcma vcma
+ vcma vcma vcma vcma vcma vcma vcma vcma vcma vcma vcma 0 sar_cdac
xhtp toppa vcma 0 vdd 0 top_switch
xhtn topna vcma 0 vdd 0 top_switch
xhlp lsbpa vcma 0 vdd 0 top_switch
xhln lsbna vcma 0 vdd 0 top_switch

* track: switches close at 100 ns and open 2.5 us later
ven en 0 pwl(0 0 100n 0 105n {vdd} 2.6u {vdd} 2.605u 0)
xdacb toppb topnb lsbpb lsbnb vcmb vcmb vcmb vcmb vcmb vcmb vcmb vcmb vcmb vcmb
+ vcmb vcmb vcmb vcmb vcmb vcmb vcmb vcmb vcmb vcmb vcmb 0 sar_cdac
xttp toppb vcmb en vdd 0 top_switch
xttn topnb vcmb en vdd 0 top_switch
xtlp lsbpb vcmb en vdd 0 top_switch
xtln lsbnb vcmb en vdd 0 top_switch

.ic v(toppa)=1.0 v(topna)=0 v(lsbpa)=0.94 v(lsbna)=0.06
.ic v(toppb)=1.0 v(topnb)=0 v(lsbpb)=0.94 v(lsbnb)=0.06

* open switch with its node held at each extreme
vlk1 lk1 0 0
xlk1 lk1 vcmsrc 0 vdd 0 top_switch
vlk2 lk2 0 1.0
xlk2 lk2 vcmsrc 0 vdd 0 top_switch

.control
set noaskquit
* input-referred scale: signal gain of the array from the sar_cdac bench at tt
let sample_gain = 0.939
tran 20n 16.8u

let diff = v(toppa) - v(topna)
let last = length(time) - 1
let droop_mv = abs(diff[0] - diff[last]) / sample_gain * 1e3
let droop_topp_mv = (v(toppa)[last] - v(toppa)[0]) * 1e3
let droop_topn_mv = (v(topna)[last] - v(topna)[0]) * 1e3
let leak_low_fa = abs(i(vlk1)[last]) * 1e15
let leak_high_fa = abs(i(vlk2)[last]) * 1e15

* a measure that fails keeps the preset value, which reads as a miss
let settle_p = 1e9
let settle_n = 1e9
let errp = abs(v(toppb) - v(vcmsrc))
let errn = abs(v(topnb) - v(vcmsrc))
meas tran settle_p when errp=0.2m fall=last from=100n to=2.6u
meas tran settle_n when errn=0.2m fall=last from=100n to=2.6u
let settle_ns = settle_p
if settle_n > settle_ns
  let settle_ns = settle_n
end
let settle_ns = (settle_ns - 100n) * 1e9

meas tran before_p find v(toppb) at=2.55u
meas tran after_p find v(toppb) at=3.6u
meas tran before_n find v(topnb) at=2.55u
meas tran after_n find v(topnb) at=3.6u
let injection_p_mv = (after_p - before_p) * 1e3
let injection_n_mv = (after_n - before_n) * 1e3

echo "droop_mv = $&droop_mv"
echo "droop_topp_mv = $&droop_topp_mv"
echo "droop_topn_mv = $&droop_topn_mv"
echo "leak_low_fa = $&leak_low_fa"
echo "leak_high_fa = $&leak_high_fa"
echo "settle_ns = $&settle_ns"
echo "injection_p_mv = $&injection_p_mv"
echo "injection_n_mv = $&injection_n_mv"
.endc

.end
