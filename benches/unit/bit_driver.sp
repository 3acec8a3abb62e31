bit_driver settling of the 16-unit plate

* supplies, the array's own vcm and one reference pair per case
vvdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 1k
rref1 vrefsrc ref1 1k
rref2 vrefsrc ref2 1k
rref3 vrefsrc ref3 1k
rref4 vrefsrc ref4 1k
rcm1 vcmsrc cm1 1k
rcm2 vcmsrc cm2 1k
rcm3 vcmsrc cm3 1k
rcm4 vcmsrc cm4 1k

* controls: one change at 1 us, 5 ns edges
vlow low 0 0
vrise rise 0 pwl(0 0 1u 0 1.005u {vdd})
vfall fall 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)

* cases: vcm to vref, vcm to ground, vref to vcm, ground to vcm
xdrv1 plate1 ref1 cm1 rise fall low vdd 0 bit_driver
xdrv2 plate2 ref2 cm2 low fall rise vdd 0 bit_driver
xdrv3 plate3 ref3 cm3 fall rise low vdd 0 bit_driver
xdrv4 plate4 ref4 cm4 low rise fall vdd 0 bit_driver

* bp8 and bn8 of two arrays, top nodes on an ideal vcm as the heaviest plate load
vtop top 0 {vcm}
xdac1 top top top top plate1 vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ plate2 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar_cdac
xdac2 top top top top plate3 vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ plate4 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar_cdac

.control
set noaskquit
tran 10n 1.9u

* a measure that fails keeps the preset value, which reads as a miss
let target = vector(4)
let target[0] = 1.0
let target[1] = 0
let target[2] = 0.5
let target[3] = 0.5
let worst_settle = 0
let worst_error = 0
let k = 0
foreach n 1 2 3 4
  let err = abs(v(plate$n) - target[k])
  let settle = 1e9
  meas tran settle when err=0.2m fall=last from=1u
  let final = 1
  meas tran final find err at=1.833u
  let settle_ns$n = (settle - 1u) * 1e9
  if settle_ns$n > worst_settle
    let worst_settle = settle_ns$n
  end
  if final > worst_error
    let worst_error = final
  end
  let k = k + 1
end
let settle_ns = worst_settle
let settle_error_uv = worst_error * 1e6

echo "settle_vref_ns = $&settle_ns1"
echo "settle_ground_ns = $&settle_ns2"
echo "settle_vcm_from_vref_ns = $&settle_ns3"
echo "settle_vcm_from_ground_ns = $&settle_ns4"
echo "settle_ns = $&settle_ns"
echo "settle_error_uv = $&settle_error_uv"
.endc

.end
