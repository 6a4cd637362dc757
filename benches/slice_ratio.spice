Bias slice ratio I_B / (IA1 + IA2) at one code
* Slice 1 runs at code n (Kj_2 carries 2 units) and the other seven at code 2. Its legs are held at both
* ends of the voltages that the ECCII schematic's operating points give its pins over the five corners and
* Y from VCM - 1.25 V to VCM + 1.25 V, with 30 to 50 mV to spare (IA1 1.15 to 1.32 V, IA2 1.54 to 2.08 V,
* IF 0.83 to 0.97 V, IB 1.07 to 1.44 V, signoff sim of the schematic, 2026-12-25). Four operating points
* take the PMOS legs and IB low and high in each combination; each appends its four currents to
* slice_ratio.txt for the post script.
.param code = 2

vdd vdd 0 {vdd}
vk0 k1_0 0 {(code == 1 || code >= 3) ? vdd : 0}
vk1 k1_1 0 {(code == 4) ? vdd : 0}
vk2 k1_2 0 {(code >= 2) ? vdd : 0}
vcode code 0 {code}

* Slice 1, currents into the sources
via1_1 ia1_1 0 1.10
via2_1 ia2_1 0 1.50
vif_1 if_1 0 0.80
vib_1 ib_1 0 1.05

* The other slices at code 2, at the middle of the ranges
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

xdut ia1_1 ia2_1 ib_1 if_1 k1_0 k1_1 k1_2 ia1_2 ia2_2 ib_2 if_2 0 0 vdd ia1_3 ia2_3 ib_3 if_3 0 0 vdd
+ ia1_4 ia2_4 ib_4 if_4 0 0 vdd ia1_5 ia2_5 ib_5 if_5 0 0 vdd ia1_6 ia2_6 ib_6 if_6 0 0 vdd
+ ia1_7 ia2_7 ib_7 if_7 0 0 vdd ia1_8 ia2_8 ib_8 if_8 0 0 vdd vdd 0 bias

.control
set appendwrite

* PMOS legs low, IB low
op
let code_n = v(code)
wrdata slice_ratio.txt code_n i(via1_1) i(via2_1) i(vif_1) i(vib_1)

* PMOS legs high, IB low
alter via1_1 dc = 1.35
alter via2_1 dc = 2.10
alter vif_1 dc = 1.00
op
let code_n = v(code)
wrdata slice_ratio.txt code_n i(via1_1) i(via2_1) i(vif_1) i(vib_1)

* PMOS legs high, IB high
alter vib_1 dc = 1.45
op
let code_n = v(code)
wrdata slice_ratio.txt code_n i(via1_1) i(via2_1) i(vif_1) i(vib_1)

* PMOS legs low, IB high
alter via1_1 dc = 1.10
alter via2_1 dc = 1.50
alter vif_1 dc = 0.80
op
let code_n = v(code)
wrdata slice_ratio.txt code_n i(via1_1) i(via2_1) i(vif_1) i(vib_1)
.endc
.end
