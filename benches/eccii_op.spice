ECCII+ operating point: npn13G2 collector-emitter voltage, supply current and offsets
* Y at VCM, X into 25 kOhm to VCM through a 0 V sense of i_x, Z held at VCM by a 0 V sense of i_z.
* vsdd senses the cell's own VDD pin, so idd_ua leaves out IA1, IA2 and IF, which the bench sources
* from vdd; IB is drawn through the cell and counts.
* vce_max_v covers the four devices of the gain quad, the cascode replica XQGC and the base-current
* replica's six units XQCR0 to XQCR5, which share their nets. The quad's 100
* dummies have every terminal on VSS and are left out. A net that is missing stops the run with an error.
* The Z offset is read with X open (rx raised to 1 TOhm), because the Y-X offset drives i_x = offset /
* 25 kOhm through the 25 kOhm (3.0 nA at tt, kratio 1), which Z copies k times. A two-point DC sweep of
* rx makes the open point start from the first one.
* Currents are taken into the terminals, so i_x = -i(vsx) and i_z = -i(vsz).
.param kratio = 1
.param ia = 25u
.param vcm = {vdd / 2}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vsdd vdd vddc 0
* Bias currents in the polarity the bias block delivers them: IA1, IA2 and IF sourced, IB sunk
iia1 vdd ia1 {ia}
iia2 vdd ia2 {ia}
iif vdd if {ia}
iib ib 0 {kratio * 2 * ia}

vy y 0 {vcm}
xdut y x z ia1 ia2 ib if vddc 0 eccii
rx x xs 25k
vsx xs vcm 0
vsz z zs 0
vzs zs 0 {vcm}

.option noopiter
.control
* Operating points with X into 25 kOhm and with X open
dc rx 25k 1e12 999999975k

* Collector-emitter voltage of each npn13G2
let vce = vector(6)
let vce[0] = v(xdut.qa)[0] - v(xdut.ed)[0]
let vce[1] = v(ia2)[0] - v(xdut.ed)[0]
let vce[2] = v(xdut.c3)[0] - v(ib)[0]
let vce[3] = v(xdut.c4)[0] - v(ib)[0]
let vce[4] = v(xdut.kg)[0] - v(xdut.ke)[0]
let vce[5] = v(xdut.ccc)[0] - v(xdut.cce)[0]
let vce_max = vecmax(vce)
echo "vce_max_v = $&vce_max"
print vce

* Supply current and offsets
let idd = i(vsdd)[0] * 1e6
let offset_yx = (v(x)[0] - v(y)[0]) * 1e3
let z_offset = -i(vsz)[1] * 1e6
echo "idd_ua = $&idd"
echo "offset_yx_mv = $&offset_yx"
echo "z_offset_ua = $&z_offset"
.endc
.end
