ECCII+ gain cell: i_z over a DC sweep of i_x
* X returns to VCM through 25 kOhm and a 0 V sense of i_x; Z is held at VCM by a 0 V sense.
* Y is swept from VCM - 0.65 V to VCM + 0.65 V in 5 mV steps, which takes i_x a little past 25 uA each way.
* At 15 kHz the cell is quasi-static, so the post script reads HD2 at 25 uA peak and the Z offset at
* i_x = 0 from this sweep in place of a transient.
* Currents are taken into the terminals, so i_x = -i(vsx) and i_z = -i(vsz).
.param kratio = 1
.param ia = 25u
.param vcm = {vdd / 2}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
* Bias currents in the polarity the bias block delivers them: IA1, IA2 and IF sourced, IB sunk
iia1 vdd ia1 {ia}
iia2 vdd ia2 {ia}
iif vdd if {ia}
iib ib 0 {kratio * 2 * ia}

vy y yd 0
vyc yd 0 {vcm}
xdut y x z ia1 ia2 ib if vdd 0 eccii
rx x xs 25k
vsx xs vcm 0
vsz z zs 0
vzs zs 0 {vcm}

.option noopiter
.control
* Keep ngspice on one thread: it starts two OpenMP threads unless told, whatever OMP_NUM_THREADS says
set num_threads=1

dc vy -0.65 0.65 0.005
let ix = -i(vsx)
let iz = -i(vsz)
set wr_singlescale
option numdgt=15
wrdata gain_cell.txt ix iz
.endc
.end
