ECCII- small-signal figures: follower loop, delay, r_x and r_z
* Written by python3 -m sanlyx.decks from benches/eccii_ac.spice; edit that deck, not this one
* The follower is in unity feedback from Y to X, so its loop gain is A = H / (1 - H) with H = v(x) / v(y);
* UGB is where |A| falls through 1 and the phase margin is 180 degrees plus the phase of A there.
* i_x is the whole X terminal current, sensed ahead of the 25 kOhm and the 2 pF.
* tau is minus the phase of i_z / i_x at 150 kHz over 2 pi f (polarity taken out). The copies pass on the
* current of every capacitance at X that hangs behind the output devices (the Miller capacitors among them),
* so i_z / i_x goes as (1 + s C_x R) exp(-s tau0) with X into R, and tau falls with R. tau is read again with
* X into 12.5 kOhm, at one frequency point each, and the two give c_x_pf and tau0_ns, tau at R = 0.
* r_x is the largest |v(x) / i_x| from 1 kHz to 500 kHz; r_z the least |v(z) / i_z| at 150 kHz with Z at
* VCM and at VCM +/- 1.25 V, the widest required terminal range.
.param ia = 25u
.param vcm = {vdd / 2}
.param kratio = 1
.param polarity = -1

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iia1 vdd ia1 {ia}
iia2 vdd ia2 {ia}
iif vdd if {ia}
iib ib 0 {kratio * 2 * ia}
vpol pol 0 {polarity}

vy y 0 dc {vcm} ac 1
xdut y x z ia1 ia2 ib if vdd 0 eccii_minus
vsx x xs 0
cx xs vcm 2p
rx xs vcm 25k
ixa vcm xs dc 0 ac 0
vsz z zs 0
vzs zs 0 dc {vcm} ac 0

.option noopiter
.control
let s = @vpol[dc]

* Follower with X into 25 kOhm and 2 pF, and the delay of i_z over i_x
ac dec 20 1k 100meg
let a = v(xs) / (v(y) - v(xs))
let ma = mag(a)
let pa = 180 / pi * cph(a)
meas ac ugb_hz when ma=1 fall=1
meas ac pa_u find pa at=$&ugb_hz
let pm = 180 + pa_u
let g = -i(vsz) / (-i(vsx)) * s
let pg = cph(g)
meas ac pg_t find pg at=150k
let tau = -pg_t / (2 * pi * 150e3) * 1e9
let ugb = ugb_hz / 1e6
echo "ugb_mhz = $&ugb"
echo "pm_r_deg = $&pm"
echo "tau_ns = $&tau"

* tau at one point with X into 25 kOhm and into 12.5 kOhm; C_x in pF is the difference in ns over 12.5 kOhm
ac lin 1 150k 150k
let tau_full = -cph(-i(vsz) / (-i(vsx)) * s) / (2 * pi * 150e3) * 1e9
* the next analysis opens a new plot, so the value is carried over in a variable
set tau_full = $&tau_full
alter rx 12.5k
ac lin 1 150k 150k
let tau_half = -cph(-i(vsz) / (-i(vsx)) * s) / (2 * pi * 150e3) * 1e9
alter rx 25k
let c_x = (tau_half - $tau_full) / 12.5
let tau0 = 2 * tau_half - $tau_full
echo "c_x_pf = $&c_x"
echo "tau0_ns = $&tau0"

* Follower with X open and 2 pF
alter rx 1e12
ac dec 20 1k 100meg
let a = v(xs) / (v(y) - v(xs))
let ma = mag(a)
let pa = 180 / pi * cph(a)
meas ac ugb_open when ma=1 fall=1
meas ac pa_o find pa at=$&ugb_open
let pm = 180 + pa_o
let ugb = ugb_open / 1e6
echo "ugb_open_mhz = $&ugb"
echo "pm_open_deg = $&pm"
alter rx 25k

* r_x: 1 A of AC current into X
alter vy ac 0
alter ixa ac 1
ac dec 20 1k 500k
let rxm = mag(v(xs))
meas ac r_x max rxm from=1k to=500k
echo "r_x_ohm = $&r_x"
alter ixa ac 0

* r_z at three Z voltages
alter vzs ac 1
let rz_min = 1e30
foreach dz -1.25 0 1.25
  let vz = @vcm[dc] + $dz
  alter vzs dc = $&vz
  ac lin 1 150k 150k
  let rz = 1 / mag(i(vsz))
  let rz_mohm = rz / 1e6
  echo "r_z_mohm = $&rz_mohm"
end
.endc
.end
