ECCII+ at code 0: supply current and the leakage of Y and Z
* IA1, IA2, IB and IF are all 0 A, so their pins are left open as the bias block's switched-off legs
* leave them. X returns to VCM through 25 kOhm, and vsdd senses the cell's VDD pin.
* rshunt puts 100 GOhm from every node to ground, because many nodes at code 0 are held only by
* femtoampere leakage even with the cell's bias lines tied to their rails. At 10 TOhm the OP at tt,
* slow_hot and fast_cold fell back to ngspice's transient OP, which ended on a state that is not a DC
* solution (0.16 to 0.29 uA into Y's gates, 1.65 uA of supply). 1 TOhm served until the Z mirrors'
* servos and the base-current replica were added; with every net of the replica tied, ngspice still
* gave no figure for eccii_minus at tt within 400 s at 1 TOhm, while at 100 GOhm every OP of both
* polarities converged at all five corners (scratch runs, 2026-12-25). The shunts' own current shows in
* idd_off_ua (about 16 nA) and in iy_off_na (58 and 238 pA), so each figure is an upper bound.
* Each figure is a separate OP, because a DC sweep from one point to the next fell back to gmin and
* source stepping at most points at fast_hot and did not finish in 10 minutes.
* Currents are taken into the terminals, so i_y = i(vsy) and i_z = i(vsz).
.param vcm = {vdd / 2}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vsdd vdd vddc 0

vy yd 0 {vcm}
vsy yd y 0
xdut y x z ia1 ia2 ib if vddc 0 eccii
rx x vcm 25k
vsz zs z 0
vz zs 0 {vcm}

.option noopiter rshunt=1e11
.control
let vc = @vcm[dc]

* Supply current with Y and Z at VCM
op
let idd = i(vsdd) * 1e6
echo "idd_off_ua = $&idd"

* Y input current at VCM - 1 V and VCM + 1 V
foreach dy -1 1
  let ylevel = vc + $dy
  alter vy dc = $&ylevel
  op
  let iy = i(vsy) * 1e9
  echo "iy_off_na = $&iy"
end
alter vy dc = $&vc

* Z leakage at VCM - 1.25 V and VCM + 1.25 V
foreach dz -1.25 1.25
  let zlevel = vc + $dz
  alter vz dc = $&zlevel
  op
  let iz = i(vsz) * 1e9
  echo "iz_off_na = $&iz"
end
.endc
.end
