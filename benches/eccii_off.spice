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
* The levels are reached in one slow transient from the OP at VCM: the supply is read after 5 ms at VCM,
* and each Y and Z level is held 10 ms and read at the end of its hold, because separate OPs at the levels, or DC sweeps that start with an OP of their own,
* failed at random points of the corner netlists (every node NaN after gmin, source and transient
* stepping: eccii_minus at tt with Z at VCM + 1.25 V, at fast_hot with Z at VCM - 1.25 V, eccii at tt
* with Y at VCM - 1 V). Where the OPs converged, the transient read the same figures within 0.5 %, and
* its readings 5 ms before the end of each hold within 0.3 % of the end (scratch runs, 2026-12-25).
* Currents are taken into the terminals, so i_y = i(vsy) and i_z = i(vsz).
.param vcm = {vdd / 2}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vsdd vdd vddc 0

vy yd 0 pwl(0 {vcm} 5m {vcm} 6m {vcm - 1} 16m {vcm - 1} 18m {vcm + 1} 28m {vcm + 1} 29m {vcm})
vsy yd y 0
xdut y x z ia1 ia2 ib if vddc 0 eccii
rx x vcm 25k
vsz zs z 0
vz zs 0 pwl(0 {vcm} 29m {vcm} 30m {vcm - 1.25} 40m {vcm - 1.25} 42.5m {vcm + 1.25} 52.5m {vcm + 1.25})

.option rshunt=1e11
.control
tran 20u 52.5m

* Supply current with Y and Z at VCM
meas tran idd_at find i(vsdd) at=5m
let idd = idd_at * 1e6
echo "idd_off_ua = $&idd"

* Y input current at VCM - 1 V and VCM + 1 V
meas tran iy_low find i(vsy) at=16m
meas tran iy_high find i(vsy) at=28m
let iy = iy_low * 1e9
echo "iy_off_na = $&iy"
let iy = iy_high * 1e9
echo "iy_off_na = $&iy"

* Z leakage at VCM - 1.25 V and VCM + 1.25 V
meas tran iz_low find i(vsz) at=40m
meas tran iz_high find i(vsz) at=52.5m
let iz = iz_low * 1e9
echo "iz_off_na = $&iz"
let iz = iz_high * 1e9
echo "iz_off_na = $&iz"
.endc
.end
