sample_switch tracking of the 16-unit plate

* supplies and controls
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 1k
ven en 0 pwl(0 0 100n 0 105n {vdd})

* six cases on the bp8 and bn8 plates of three arrays, each plate starting at the far rail
vin1 s1 0 0
vin2 s2 0 0.25
vin3 s3 0 0.5
vin4 s4 0 0.5
vin5 s5 0 0.75
vin6 s6 0 1.0
rin1 s1 in1 1k
rin2 s2 in2 1k
rin3 s3 in3 1k
rin4 s4 in4 1k
rin5 s5 in5 1k
rin6 s6 in6 1k
xss1 in1 plate1 en vdd 0 sample_switch
xss2 in2 plate2 en vdd 0 sample_switch
xss3 in3 plate3 en vdd 0 sample_switch
xss4 in4 plate4 en vdd 0 sample_switch
xss5 in5 plate5 en vdd 0 sample_switch
xss6 in6 plate6 en vdd 0 sample_switch
.ic v(plate1)=1.0 v(plate2)=1.0 v(plate3)=1.0 v(plate4)=0 v(plate5)=0 v(plate6)=0

* arrays, top nodes held at vcm by their own top switches
xdac1 topp1 topn1 lsbp1 lsbn1 plate1 vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ plate2 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar_cdac
xdac2 topp2 topn2 lsbp2 lsbn2 plate3 vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ plate4 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar_cdac
xdac3 topp3 topn3 lsbp3 lsbn3 plate5 vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ plate6 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar_cdac
xtp1 topp1 vcm vdd vdd 0 top_switch
xtn1 topn1 vcm vdd vdd 0 top_switch
xtp2 topp2 vcm vdd vdd 0 top_switch
xtn2 topn2 vcm vdd vdd 0 top_switch
xtp3 topp3 vcm vdd vdd 0 top_switch
xtn3 topn3 vcm vdd vdd 0 top_switch
xlp1 lsbp1 vcm vdd vdd 0 top_switch
xln1 lsbn1 vcm vdd vdd 0 top_switch
xlp2 lsbp2 vcm vdd vdd 0 top_switch
xln2 lsbn2 vcm vdd vdd 0 top_switch
xlp3 lsbp3 vcm vdd vdd 0 top_switch
xln3 lsbn3 vcm vdd vdd 0 top_switch

* open switches across the full swing, both directions
vlk1a lk1a 0 0
vlk1b lk1b 0 1.0
xlk1 lk1a lk1b 0 vdd 0 sample_switch
vlk2a lk2a 0 1.0
vlk2b lk2b 0 0
xlk2 lk2a lk2b 0 vdd 0 sample_switch

.control
set noaskquit
tran 10n 2.7u

* a measure that fails keeps the preset value, which reads as a miss
let worst_settle = 0
let worst_error = 0
foreach n 1 2 3 4 5 6
  let err = abs(v(plate$n) - v(s$n))
  let settle = 1e9
  meas tran settle when err=0.2m fall=last
  let tracked = 1
  meas tran tracked find err at=2.6u
  let settle_ns$n = (settle - 100n) * 1e9
  if settle_ns$n > worst_settle
    let worst_settle = settle_ns$n
  end
  if tracked > worst_error
    let worst_error = tracked
  end
end
let settle_ns = worst_settle
let track_error_uv = worst_error * 1e6
let leak_fa = abs(i(vlk1b)[length(time) - 1])
if abs(i(vlk2b)[length(time) - 1]) > leak_fa
  let leak_fa = abs(i(vlk2b)[length(time) - 1])
end
let leak_fa = leak_fa * 1e15

echo "settle_ns = $&settle_ns"
echo "track_error_uv = $&track_error_uv"
echo "leak_fa = $&leak_fa"
.endc

.end
