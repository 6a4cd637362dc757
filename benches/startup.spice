Bias block start-up from a discharged supply
* VDD is held at 0 V for 10 us, then ramped to its value in ramp seconds and held 100 us. The transient
* starts from its own operating point at t = 0, where VDD is 0 V and so is every node; with uic instead, the
* extracted netlist stopped at 1 ns at the hot corners (timestep too small at a cascode gate). Every slice
* runs at code 3 into fixed voltages inside the ECCII pins' ranges. The reference current is read as IA1 of
* slice 1, and an operating point at the full supply afterwards gives its DC value. The post script reads
* both from startup.txt and startup_dc.txt.
.param ramp = 1u
.param hold = 10u

vdd vdd 0 pwl(0 0 {hold} 0 {hold + ramp} {vdd})
* The ramp's end and the supply as node voltages, so that the control block can read them
vend ramp_end 0 {hold + ramp}
vlevel level 0 {vdd}

* Leg outputs, at voltages that rise with VDD to the middle of the ECCII pins' ranges, as an ECCII's pins
* would, so that no junction of the block is forward biased while VDD is low
eia1_1 ia1_1 0 vdd 0 {1.25 / vdd}
eia2_1 ia2_1 0 vdd 0 {1.8 / vdd}
eif_1 if_1 0 vdd 0 {0.9 / vdd}
eib_1 ib_1 0 vdd 0 {1.2 / vdd}
eia1_2 ia1_2 0 vdd 0 {1.25 / vdd}
eia2_2 ia2_2 0 vdd 0 {1.8 / vdd}
eif_2 if_2 0 vdd 0 {0.9 / vdd}
eib_2 ib_2 0 vdd 0 {1.2 / vdd}
eia1_3 ia1_3 0 vdd 0 {1.25 / vdd}
eia2_3 ia2_3 0 vdd 0 {1.8 / vdd}
eif_3 if_3 0 vdd 0 {0.9 / vdd}
eib_3 ib_3 0 vdd 0 {1.2 / vdd}
eia1_4 ia1_4 0 vdd 0 {1.25 / vdd}
eia2_4 ia2_4 0 vdd 0 {1.8 / vdd}
eif_4 if_4 0 vdd 0 {0.9 / vdd}
eib_4 ib_4 0 vdd 0 {1.2 / vdd}
eia1_5 ia1_5 0 vdd 0 {1.25 / vdd}
eia2_5 ia2_5 0 vdd 0 {1.8 / vdd}
eif_5 if_5 0 vdd 0 {0.9 / vdd}
eib_5 ib_5 0 vdd 0 {1.2 / vdd}
eia1_6 ia1_6 0 vdd 0 {1.25 / vdd}
eia2_6 ia2_6 0 vdd 0 {1.8 / vdd}
eif_6 if_6 0 vdd 0 {0.9 / vdd}
eib_6 ib_6 0 vdd 0 {1.2 / vdd}
eia1_7 ia1_7 0 vdd 0 {1.25 / vdd}
eia2_7 ia2_7 0 vdd 0 {1.8 / vdd}
eif_7 if_7 0 vdd 0 {0.9 / vdd}
eib_7 ib_7 0 vdd 0 {1.2 / vdd}
eia1_8 ia1_8 0 vdd 0 {1.25 / vdd}
eia2_8 ia2_8 0 vdd 0 {1.8 / vdd}
eif_8 if_8 0 vdd 0 {0.9 / vdd}
eib_8 ib_8 0 vdd 0 {1.2 / vdd}

* Code 3 in every slice, the code pins on VDD so that they ramp with it
xdut ia1_1 ia2_1 ib_1 if_1 vdd 0 vdd ia1_2 ia2_2 ib_2 if_2 vdd 0 vdd ia1_3 ia2_3 ib_3 if_3 vdd 0 vdd
+ ia1_4 ia2_4 ib_4 if_4 vdd 0 vdd ia1_5 ia2_5 ib_5 if_5 vdd 0 vdd ia1_6 ia2_6 ib_6 if_6 vdd 0 vdd
+ ia1_7 ia2_7 ib_7 if_7 vdd 0 vdd ia1_8 ia2_8 ib_8 if_8 vdd 0 vdd vdd 0 bias

.control
* From a discharged supply, in steps of at most 0.5 us, which resolve the 50 us bound
op
let ramp_end_s = v(ramp_end)
let supply = v(level)
set supply_volts = $&supply
let tstop = ramp_end_s + 100e-6
tran 0.1u $&tstop 0 0.5u
let iref = i(eia1_1)
wrdata startup.txt iref

* DC value at the full supply
alter @vdd[dc] = $supply_volts
op
let iref_dc = i(eia1_1)
let ramp_end_s = v(ramp_end)
wrdata startup_dc.txt iref_dc ramp_end_s
.endc
.end
