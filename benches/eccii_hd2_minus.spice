ECCII- second harmonic of i_z at 25 uA peak, 15 kHz
* Written by python3 -m sanlyx.decks from benches/eccii_hd2.spice; edit that deck, not this one
* X returns to VCM through 25 kOhm and a 0 V sense of i_x; Z is held at VCM by a 0 V sense.
* Y = VCM + 0.625 V sin drives 25 uA peak through the 25 kOhm.
* The record is exactly one period after half a period of settling, put on 512 even steps by linearize
* and written with 15 digits, because the FFT refuses a record whose steps differ by 1e-6 or more.
* Currents are taken into the terminals, so i_z = -i(vsz).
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

vy y 0 sin({vcm} 0.625 15k)
xdut y x z ia1 ia2 ib if vdd 0 eccii_minus
rx x xs 25k
vsx xs vcm 0
vsz z zs 0
vzs zs 0 {vcm}

.option noopiter
.control
* Keep ngspice on one thread: it starts two OpenMP threads unless told, whatever OMP_NUM_THREADS says
set num_threads=1

* Step T / 512 and stop at 1.5 T for T = 1 / 15 kHz, with the largest step held to one sample
tran 130.208333333333n 100u 33.3333333333333u 130.208333333333n
linearize i(vsz)
let iz = -i(vsz)
set wr_singlescale
option numdgt=15
wrdata eccii_hd2.txt iz
.endc
.end
