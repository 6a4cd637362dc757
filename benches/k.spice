ECCII+ current gain: DC slope of i_z over i_x
* X returns to VCM through 25 kOhm and a 0 V sense of i_x; Z is held at VCM + ydc by a 0 V sense.
* Y is swept in 50 mV steps from VCM -/+ 0.125 V out to VCM + ydc +/- 0.125 V, so that every point starts
* from the one before (an OP taken directly at VCM + 0.8 V did not converge in 20 minutes at fast_cold);
* k is the slope between VCM + ydc - 0.125 V and VCM + ydc + 0.125 V. ydc must lie on the 50 mV grid.
* The first five steps span VCM -/+ 0.125 V, so k_shift_pct compares k with its value at VCM.
* Currents are taken into the terminals, so i_x = -i(vsx) and i_z = -i(vsz); k_over_nominal divides k by
* kratio and by the polarity.
* With ydc = 0 the deck also prints z_offset_ua, i_z at i_x = 0 with X loaded and Z at VCM, interpolated
* linearly between the two of the first six points that bracket i_x = 0 (2 uA apart). The chord misses
* a curvature a i_x^2 of i_z by a |i_x1 i_x2|, at most a (1 uA)^2. HD2 = a I / 2k at I = 25 uA peak puts
* a at 125 /A for an HD2 of 0.16 %, so the error is under 0.2 nA, and 3 nA even across the whole
* VCM -/+ 0.125 V (5 uA either side).
.param kratio = 1
.param polarity = 1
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
vpol pol 0 {polarity}

vy y yd {vcm}
* ydc as a source value, for the control block
vydc ydcn 0 {ydc}
vdy yd 0 0
xdut y x z ia1 ia2 ib if vdd 0 eccii
rx x xs 25k
vsx xs vcm 0
vsz z zs 0
vzs zs 0 {vcm + ydc}

.option noopiter
.control
let yoff = @vydc[dc]
let sg = yoff >= 0 ? 1 : -1
let begin = -0.125 * sg
let stop = yoff + 0.125 * sg
let step = 0.05 * sg
let n0v = floor(abs(yoff) / 0.05 + 0.5)
let n1v = n0v + 5
set n0 = $&n0v
set n1 = $&n1v
dc vdy $&begin $&stop $&step
* Refuse a ydc off the grid: the two points must sit 0.125 V either side of VCM + ydc
let miss = abs(v(yd)[$n0] - yoff + 0.125 * sg) + abs(v(yd)[$n1] - yoff - 0.125 * sg)
if miss > 1e-9
  echo "ydc is not on the 50 mV grid"
  quit 1
end
let ix = -i(vsx)
let iz = -i(vsz)
let k = (iz[$n1] - iz[$n0]) / (ix[$n1] - ix[$n0])
let kn = k / (v(kr)[0] * v(pol)[0])
let kvcm = (iz[5] - iz[0]) / (ix[5] - ix[0])
let shift = 100 * (k / kvcm - 1)
echo "k = $&k"
echo "k_over_nominal = $&kn"
echo "k_shift_pct = $&shift"

* Interpolate i_z to i_x = 0 with Z at VCM
if yoff = 0
  let found = 0
  let j = 0
  while j < 5
    let upper = j + 1
    if found = 0
      if ix[j] * ix[upper] <= 0
        if ix[j] <> ix[upper]
          let z_offset = 1e6 * (iz[j] + (iz[upper] - iz[j]) * ix[j] / (ix[j] - ix[upper]))
          let found = 1
        end
      end
    end
    let j = j + 1
  end
  if found = 0
    echo "i_x does not cross 0 between VCM -/+ 0.125 V"
    quit 1
  end
  echo "z_offset_ua = $&z_offset"
end
.endc
.end
