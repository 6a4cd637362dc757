Bias block DC figures
* Slice 1 at code 2, its legs held at the middle of the ECCII pins' ranges; the other slices at codes 0 to 4
* and 2, 2, 2. ia_ua is IA1 + IA2 of slice 1 and ic_over_ia is 4 IF / (IA1 + IA2). supply_ua is the VDD
* current less the currents that the PMOS legs source out of the pins. startup_ua is the current of the
* start-up circuit after start: the leaker chain carries it from SUD to VSS, and a copy of that chain in
* this deck, its drain held at v(xdut.sud), reads it, because the cell's own devices are renumbered in an
* extracted netlist. The chain's sizes must equal the start-up's leakers (tests/test_bias_benches.py).
vdd vdd 0 {vdd}

via1_1 ia1_1 0 1.25
via2_1 ia2_1 0 1.8
vif_1 if_1 0 0.9
vib_1 ib_1 0 1.2
via1_2 ia1_2 0 1.25
via2_2 ia2_2 0 1.8
vif_2 if_2 0 0.9
vib_2 ib_2 0 1.2
via1_3 ia1_3 0 1.25
via2_3 ia2_3 0 1.8
vif_3 if_3 0 0.9
vib_3 ib_3 0 1.2
via1_4 ia1_4 0 1.25
via2_4 ia2_4 0 1.8
vif_4 if_4 0 0.9
vib_4 ib_4 0 1.2
via1_5 ia1_5 0 1.25
via2_5 ia2_5 0 1.8
vif_5 if_5 0 0.9
vib_5 ib_5 0 1.2
via1_6 ia1_6 0 1.25
via2_6 ia2_6 0 1.8
vif_6 if_6 0 0.9
vib_6 ib_6 0 1.2
via1_7 ia1_7 0 1.25
via2_7 ia2_7 0 1.8
vif_7 if_7 0 0.9
vib_7 ib_7 0 1.2
via1_8 ia1_8 0 1.25
via2_8 ia2_8 0 1.8
vif_8 if_8 0 0.9
vib_8 ib_8 0 1.2

* Codes 2, 0, 1, 2, 3, 4, 2, 2 from slice 1 to 8 (pins Kj_0, Kj_1, Kj_2)
xdut ia1_1 ia2_1 ib_1 if_1 0 0 vdd ia1_2 ia2_2 ib_2 if_2 0 0 0 ia1_3 ia2_3 ib_3 if_3 vdd 0 0
+ ia1_4 ia2_4 ib_4 if_4 0 0 vdd ia1_5 ia2_5 ib_5 if_5 vdd 0 vdd ia1_6 ia2_6 ib_6 if_6 vdd vdd vdd
+ ia1_7 ia2_7 ib_7 if_7 0 0 vdd ia1_8 ia2_8 ib_8 if_8 vdd vdd 0 vdd 0 bias

* Copy of the start-up's leaker chain
esud sud_copy 0 xdut.sud 0 1
xcl1 sud_copy vdd cl1 0 sg13_hv_nmos w=0.3u l=50u ng=1
xcl2 cl1 vdd cl2 0 sg13_hv_nmos w=0.3u l=50u ng=1
xcl3 cl2 vdd cl3 0 sg13_hv_nmos w=0.3u l=50u ng=1
xcl4 cl3 vdd cl4 0 sg13_hv_nmos w=0.3u l=50u ng=1
vcl cl4 0 0

.control
op
let ia = (i(via1_1) + i(via2_1)) * 1e6
let ic_ia = 4 * i(vif_1) / (i(via1_1) + i(via2_1))
let sourced = i(via1_1) + i(via2_1) + i(vif_1) + i(via1_2) + i(via2_2) + i(vif_2)
let sourced = sourced + i(via1_3) + i(via2_3) + i(vif_3) + i(via1_4) + i(via2_4) + i(vif_4)
let sourced = sourced + i(via1_5) + i(via2_5) + i(vif_5) + i(via1_6) + i(via2_6) + i(vif_6)
let sourced = sourced + i(via1_7) + i(via2_7) + i(vif_7) + i(via1_8) + i(via2_8) + i(vif_8)
let supply = (-i(vdd) - sourced) * 1e6
let startup = i(vcl) * 1e6
echo "ia_ua = $&ia"
echo "ic_over_ia = $&ic_ia"
echo "supply_ua = $&supply"
echo "startup_ua = $&startup"
.endc
.end
