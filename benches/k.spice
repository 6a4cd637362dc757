ECCII+ current gain: DC slope of i_z over i_x
* X returns to VCM through 25 kOhm and a 0 V sense of i_x; Z is held at VCM + ydc by a 0 V sense.
* Y steps from VCM + ydc - 0.125 V to VCM + ydc + 0.125 V; the slope between the ends is k.
* Currents are taken into the terminals, so i_x = -i(vsx) and i_z = -i(vsz).
.param kratio = 1
.param ydc = 0
.param ia = 25u
.param vcm = {vdd / 2}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
* Bias currents in the polarity the bias block delivers them: IA1, IA2 and IF sourced, IB sunk
iia1 vdd ia1 {ia}
iia2 vdd ia2 {ia}
iif vdd if {ia}
iib ib 0 {kratio * 2 * ia}
* kratio as a node voltage, for the control block
vkr kr 0 {kratio}

vy y yd {vcm + ydc}
vdy yd 0 0
xdut y x z ia1 ia2 ib if vdd 0 eccii
rx x xs 25k
vsx xs vcm 0
vsz z zs 0
vzs zs 0 {vcm + ydc}

.option noopiter
.control
dc vdy -0.125 0.125 0.125
let ix = -i(vsx)
let iz = -i(vsz)
let k = (iz[2] - iz[0]) / (ix[2] - ix[0])
let kn = k / v(kr)[1]
echo "k = $&k"
echo "k_over_nominal = $&kn"
.endc
.end
