sar_cdac weights from small-signal charge sharing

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
rvcm vcmsrc vcm 1k

* array with its four top switches open
xdac topp topn lsbp lsbn bp8 bp7 bp6 bp5 bp4 bps bp3 bp2 bp1 bp0
+ bn8 bn7 bn6 bn5 bn4 bns bn3 bn2 bn1 bn0 vcm 0 sar_cdac
xswtp topp vcm 0 vdd 0 top_switch
xswtn topn vcm 0 vdd 0 top_switch
xswlp lsbp vcm 0 vdd 0 top_switch
xswln lsbn vcm 0 vdd 0 top_switch

* dc paths for the floating nodes: without them the operating point falls back
* to a transient one, and 10 GOhm is negligible beside the arrays at 100 kHz
rdctp topp vcm 1e10
rdctn topn vcm 1e10
rdclp lsbp vcm 1e10
rdcln lsbn vcm 1e10

* plate drives, one bit pair at a time
vbp8 bp8 vcm dc 0 ac 0
vbp7 bp7 vcm dc 0 ac 0
vbp6 bp6 vcm dc 0 ac 0
vbp5 bp5 vcm dc 0 ac 0
vbp4 bp4 vcm dc 0 ac 0
vbps bps vcm dc 0 ac 0
vbp3 bp3 vcm dc 0 ac 0
vbp2 bp2 vcm dc 0 ac 0
vbp1 bp1 vcm dc 0 ac 0
vbp0 bp0 vcm dc 0 ac 0
vbn8 bn8 vcm dc 0 ac 0
vbn7 bn7 vcm dc 0 ac 0
vbn6 bn6 vcm dc 0 ac 0
vbn5 bn5 vcm dc 0 ac 0
vbn4 bn4 vcm dc 0 ac 0
vbns bns vcm dc 0 ac 0
vbn3 bn3 vcm dc 0 ac 0
vbn2 bn2 vcm dc 0 ac 0
vbn1 bn1 vcm dc 0 ac 0
vbn0 bn0 vcm dc 0 ac 0

* lone unit and bridge for their values at this corner
vunit unitp 0 dc 0 ac 0
xunit unitp 0 cap_cmim w=4u l=4u
vbridge bridgep 0 dc 0 ac 0
xbridge bridgep 0 cap_cmim w={sar_cdac_bridge_w} l={sar_cdac_bridge_l}

.control
set noaskquit
let f = 100e3
let gp = vector(10)
let gn = vector(10)
let k = 0
foreach bit 8 7 6 5 4 s 3 2 1 0
  alter vbp$bit acmag=1
  alter vbn$bit acmag=1
  ac lin 1 100k 100k
  let gp[k] = real(v(topp))
  let gn[k] = real(v(topn))
  alter vbp$bit acmag=0
  alter vbn$bit acmag=0
  let k = k + 1
end

alter vunit acmag=1
alter vbridge acmag=1
ac lin 1 100k 100k
let cu = abs(imag(i(vunit))) / (2 * pi * f)
let cb = abs(imag(i(vbridge))) / (2 * pi * f)

* gp index: 0..4 bits 8..4, 5 sampling unit, 6..9 bits 3..0
let lsb_p = gp[9]
let lsb_n = gn[9]
let boundary_p = (gp[4] - gp[6] - gp[7] - gp[8] - 2 * gp[9]) / lsb_p
let boundary_n = (gn[4] - gn[6] - gn[7] - gn[8] - 2 * gn[9]) / lsb_n
let lsb_weight_p = (gp[6] + gp[7] + gp[8] + 2 * gp[9]) / gp[4]
let lsb_weight_n = (gn[6] + gn[7] + gn[8] + 2 * gn[9]) / gn[4]
let msb_node_pf = cu / gp[4] * 1e12
let sample_gain = gp[0] + gp[1] + gp[2] + gp[3] + gp[4] + gp[5]
let cp_lsb_ff = (cb * (gp[4] / gp[9] - 1) - 16 * cu) * 1e15
let unit_ff = cu * 1e15
let bridge_ff = cb * 1e15
let wbp8 = gp[0] / gp[4]
let wbp7 = gp[1] / gp[4]
let wbp6 = gp[2] / gp[4]
let wbp5 = gp[3] / gp[4]
let wbp3 = gp[6] / gp[4]
let wbp2 = gp[7] / gp[4]
let wbp1 = gp[8] / gp[4]
let wbp0 = gp[9] / gp[4]
let boundary_error_lsb = abs(boundary_p)
if abs(boundary_n) > boundary_error_lsb
  let boundary_error_lsb = abs(boundary_n)
end

echo "unit_ff = $&unit_ff"
echo "bridge_ff = $&bridge_ff"
echo "cp_lsb_ff = $&cp_lsb_ff"
echo "msb_node_pf = $&msb_node_pf"
echo "sample_gain = $&sample_gain"
echo "weight_bp8_units = $&wbp8"
echo "weight_bp7_units = $&wbp7"
echo "weight_bp6_units = $&wbp6"
echo "weight_bp5_units = $&wbp5"
echo "weight_bp3_units = $&wbp3"
echo "weight_bp2_units = $&wbp2"
echo "weight_bp1_units = $&wbp1"
echo "weight_bp0_units = $&wbp0"
echo "lsb_segment_weight_p_units = $&lsb_weight_p"
echo "lsb_segment_weight_n_units = $&lsb_weight_n"
echo "boundary_error_p_lsb = $&boundary_p"
echo "boundary_error_n_lsb = $&boundary_n"
echo "boundary_error_lsb = $&boundary_error_lsb"
.endc

.end
