ECCII- terminal range: DC sweeps of Y and of Z for the terminal_range script
* Written by python3 -m sanlyx.decks from benches/eccii_range.spice; edit that deck, not this one
* Y is swept with Z held at VCM (range_yx.txt), then Z with Y at VCM + zdy (range_zp.txt) and at VCM - zdy
* (range_zm.txt), each from VCM - span to VCM + span and written every step volts.
* Each sweep is run as two halves and joined here. A half is a DC sweep of the path variable u from a fresh
* OP with Y and Z at VCM: u first moves Y at the rate yrate for ytravel volts, then Z at the rate zrate.
* Other starts stalled or failed on this cell: a sweep that turns back at VCM +/- span, an OP taken directly
* with Y at VCM + zdy (slow_cold), and an OP begun from the last point of the half before, hence the reset.
* X returns to VCM through 25 kOhm and a 0 V sense of i_x; Z returns to its source through a 0 V sense.
* Currents are taken into the terminals, so i_x = -i(vsx) and i_z = -i(vsz), and k at VCM carries the
* sign of the cell (+1 for eccii, -1 for eccii_minus); polarity states that sign for k_vcm_over_nominal.
* span and zdy must lie on the step grid, and substeps must be a whole number.
.param kratio = 1
.param polarity = -1
.param ia = 25u
.param vcm = {vdd / 2}
.param span = 1.4
.param zdy = 0.125
.param step = 0.025
.param substeps = 1

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iia1 vdd ia1 {ia}
iia2 vdd ia2 {ia}
iif vdd if {ia}
iib ib 0 {kratio * 2 * ia}

* Parameters as source values, for the control block
vkr kr 0 {kratio}
vpol pol 0 {polarity}
vspan spann 0 {span}
vzdy zdyn 0 {zdy}
vstep stepn 0 {step}
vsubsteps substepsn 0 {substeps}

* Sweep path
vu u 0 0
vyrate yrate 0 0
vytravel ytravel 0 0
vzrate zrate 0 0
by y 0 v = {vcm} + v(yrate) * min(v(u), v(ytravel))
bzs zs 0 v = {vcm} + v(zrate) * max(0, v(u) - v(ytravel))

xdut y x z ia1 ia2 ib if vdd 0 eccii_minus
rx x xs 25k
vsx xs vcm 0
vsz z zs 0

* reltol is 1e-5 because with the default of 1e-3 the result depended on the sweep step: at tt, k at VCM
* read 1.0014 with 5 mV steps and 1.016 with 25 mV steps, and the Y/X high edge moved by 0.5 V; with 1e-5
* and with 1e-6 both steps give 1.016 and agree on the edges within 0.1 mV.
* itl2 gives a sweep point 200 Newton iterations before ngspice falls back to gmin and source stepping, and
* the path is walked in steps of step / substeps and written every substeps-th point; with 25 mV steps and
* the default itl2 of 50, many points needed gmin stepping and some stalled (HBTs with self-heating).
* substeps is 1 now that the quad and the replica have no thermal node: against a 5 mV walk, no edge or
* margin moved by more than 0.015 mV at any corner of either cell, and the runs took 11 % less time. A
* 50 mV grid is too coarse, because it moved the Y/X edges by up to 16 mV. Most of the time goes into
* the start of each half, where the cold corners need three gmin steppings.
* rshunt is left out on purpose: 100 pS a node moved the Y/X high edge by 18 mV at slow_hot and 26 mV at tt.
.option noopiter itl2=200 reltol=1e-5
.control
let span = @vspan[dc]
let zdy = @vzdy[dc]
let step = @vstep[dc]
let substeps = @vsubsteps[dc]
let centre = @vcm[dc]

* Refuse a span or zdy off the step grid, or a fractional substeps
let off_grid = abs(span / step - floor(span / step + 0.5)) + abs(zdy / step - floor(zdy / step + 0.5))
let off_grid = off_grid + abs(substeps - floor(substeps + 0.5)) + (substeps lt 1)
if off_grid > 1e-6
  echo "span and zdy must lie on the step grid, and substeps must be a whole number"
  quit 1
end
let n = floor(span / step + 0.5)
let points = 2 * n + 1
let nz = floor(zdy / step + 0.5)
let z_travel = zdy + span
let walk = step / substeps

* Sweep Y out from VCM each way, Z at VCM
alter vytravel dc = $&span
alter vyrate dc = -1
dc vu 0 $&span $&walk
set y_low = $curplot
reset
alter vytravel dc = $&span
alter vyrate dc = 1
dc vu 0 $&span $&walk
set y_high = $curplot

* Move Y to VCM + zdy, then sweep Z out from VCM each way
reset
alter vytravel dc = $&zdy
alter vyrate dc = 1
alter vzrate dc = -1
dc vu 0 $&z_travel $&walk
set zp_low = $curplot
reset
alter vytravel dc = $&zdy
alter vyrate dc = 1
alter vzrate dc = 1
dc vu 0 $&z_travel $&walk
set zp_high = $curplot

* The same with Y at VCM - zdy
reset
alter vytravel dc = $&zdy
alter vyrate dc = -1
alter vzrate dc = -1
dc vu 0 $&z_travel $&walk
set zm_low = $curplot
reset
alter vytravel dc = $&zdy
alter vyrate dc = -1
alter vzrate dc = 1
dc vu 0 $&z_travel $&walk
set zm_high = $curplot

* Check that every half has all its points
foreach half $y_low $y_high
  let rows = length({$half}.v(u))
  if rows <> n * substeps + 1
    echo "sweep $half has $&rows points, it needs n * substeps + 1"
    quit 1
  end
end
foreach half $zp_low $zp_high $zm_low $zm_high
  let rows = length({$half}.v(u))
  if rows <> (nz + n) * substeps + 1
    echo "sweep $half has $&rows points, it needs (nz + n) * substeps + 1"
    quit 1
  end
end

* Join each pair of halves on the rising grid, the falling half reversed
let yx_ix = vector(points)
let yx_iz = vector(points)
let yx_vxy = vector(points)
let yx_vy = vector(points)
let zp_ix = vector(points)
let zp_iz = vector(points)
let zp_vz = vector(points)
let zm_ix = vector(points)
let zm_iz = vector(points)
let zm_vz = vector(points)
let zp_vy = vector(points)
let zm_vy = vector(points)
let j = 0
while j <= n
  let jy = j * substeps
  let below = n - j
  let above = n + j
  let yx_ix[below] = -{$y_low}.i(vsx)[jy]
  let yx_ix[above] = -{$y_high}.i(vsx)[jy]
  let yx_iz[below] = -{$y_low}.i(vsz)[jy]
  let yx_iz[above] = -{$y_high}.i(vsz)[jy]
  let yx_vxy[below] = {$y_low}.v(x)[jy] - {$y_low}.v(y)[jy]
  let yx_vxy[above] = {$y_high}.v(x)[jy] - {$y_high}.v(y)[jy]
  let yx_vy[below] = {$y_low}.v(y)[jy]
  let yx_vy[above] = {$y_high}.v(y)[jy]
  let jz = (nz + j) * substeps
  let zp_ix[below] = -{$zp_low}.i(vsx)[jz]
  let zp_ix[above] = -{$zp_high}.i(vsx)[jz]
  let zp_iz[below] = -{$zp_low}.i(vsz)[jz]
  let zp_iz[above] = -{$zp_high}.i(vsz)[jz]
  let zp_vz[below] = {$zp_low}.v(z)[jz]
  let zp_vz[above] = {$zp_high}.v(z)[jz]
  let zp_vy[below] = {$zp_low}.v(y)[jz]
  let zp_vy[above] = {$zp_high}.v(y)[jz]
  let zm_ix[below] = -{$zm_low}.i(vsx)[jz]
  let zm_ix[above] = -{$zm_high}.i(vsx)[jz]
  let zm_iz[below] = -{$zm_low}.i(vsz)[jz]
  let zm_iz[above] = -{$zm_high}.i(vsz)[jz]
  let zm_vz[below] = {$zm_low}.v(z)[jz]
  let zm_vz[above] = {$zm_high}.v(z)[jz]
  let zm_vy[below] = {$zm_low}.v(y)[jz]
  let zm_vy[above] = {$zm_high}.v(y)[jz]
  let j = j + 1
end
let index = vector(points)
let volts = centre - span + step * index

* Check that every joined sweep lies on the grid
let miss = vecmax(abs(yx_vy - volts)) + vecmax(abs(zp_vz - volts)) + vecmax(abs(zm_vz - volts))
let miss = miss + vecmax(abs(zp_vy - centre - zdy)) + vecmax(abs(zm_vy - centre + zdy))
if miss > 1e-6
  echo "a joined sweep is off the grid by $&miss V"
  quit 1
end

* Write the sweeps against the grid volts
setscale volts
wrdata range_yx.txt yx_ix yx_iz yx_vxy
wrdata range_zp.txt zp_ix zp_iz
wrdata range_zm.txt zm_ix zm_iz

* Print k at VCM over VCM +/- step, for comparison with the script's k0
let k_vcm = (yx_iz[n + 1] - yx_iz[n - 1]) / (yx_ix[n + 1] - yx_ix[n - 1])
let kn = k_vcm / ({$y_low}.v(kr)[0] * {$y_low}.v(pol)[0])
echo "k_vcm = $&k_vcm"
echo "k_vcm_over_nominal = $&kn"
.endc
.end
