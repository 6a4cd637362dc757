Bias slice switched from code 0 to 2 and back
* Kj_2 of slice 1 rises at 10 us and falls at 80 us with 10 ns edges; the other seven slices stay at code 2.
* Every leg is held at the middle of its pin's range. switch.txt holds IB of slice 1, then IA1, IA2, IF
* and IB of slices 2 to 8; switch_times.txt holds the two edges for the post script.
.param t_on = 10u
.param t_off = 80u

vdd vdd 0 {vdd}
vk k1_2 0 pwl(0 0 {t_on} 0 {t_on + 10n} {vdd} {t_off} {vdd} {t_off + 10n} 0)
von edge_on 0 {t_on}
voff edge_off 0 {t_off}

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

xdut ia1_1 ia2_1 ib_1 if_1 0 0 k1_2 ia1_2 ia2_2 ib_2 if_2 0 0 vdd ia1_3 ia2_3 ib_3 if_3 0 0 vdd
+ ia1_4 ia2_4 ib_4 if_4 0 0 vdd ia1_5 ia2_5 ib_5 if_5 0 0 vdd ia1_6 ia2_6 ib_6 if_6 0 0 vdd
+ ia1_7 ia2_7 ib_7 if_7 0 0 vdd ia1_8 ia2_8 ib_8 if_8 0 0 vdd vdd 0 bias

.control
op
let on_s = v(edge_on)
let off_s = v(edge_off)
wrdata switch_times.txt on_s off_s

* 70 us after each edge, in steps of at most 0.5 us
let tstop = off_s + 70e-6
tran 0.05u $&tstop 0 0.5u
wrdata switch.txt i(vib_1)
+ i(via1_2) i(via2_2) i(vif_2) i(vib_2) i(via1_3) i(via2_3) i(vif_3) i(vib_3)
+ i(via1_4) i(via2_4) i(vif_4) i(vib_4) i(via1_5) i(via2_5) i(vif_5) i(vib_5)
+ i(via1_6) i(via2_6) i(vif_6) i(vib_6) i(via1_7) i(via2_7) i(vif_7) i(vib_7)
+ i(via1_8) i(via2_8) i(vif_8) i(vib_8)
.endc
.end
