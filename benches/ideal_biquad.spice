* Ideal-ECCII biquad, hand-written: the architecture's eight ECCIIs of models/eccii_ideal.spice with ideal R and C
* Voltages are taken from VCM, which is node 0 here. IIN drives X of ECCII-1 with 1 A of AC, and IOUT is the
* current from the Z outputs of ECCII-4 to 6 into a 0 V sense. k1 to k8 set the mode, c the integrating
* capacitance (the effective 44.0 pF or the drawn 42 pF). The sweep is written to ideal_biquad.txt.
.param k1 = 1 k2 = 1 k3 = 1 k4 = 0 k5 = 0 k6 = 1 k7 = 1 k8 = 1
.param r = 25k
.param c = 44.0p
.include ../models/eccii_ideal.spice

iin 0 in dc 0 ac 1
xe1 0 in n1 eccii_ideal k={k1} polarity=1
xe2 n1 x2 n2 eccii_ideal k={k2} polarity=1
xe3 n2 x3 n3 eccii_ideal k={k3} polarity=1
xe4 n1 x4 out eccii_ideal k={k4} polarity=1
xe5 n2 x6 out eccii_ideal k={k5} polarity=1
xe6 n3 x8 out eccii_ideal k={k6} polarity=1
xe7 n2 x5 n1 eccii_ideal k={k7} polarity=-1
xe8 n3 x7 n1 eccii_ideal k={k8} polarity=-1
r1 n1 0 {r}
r2 x2 0 {r}
r3 x3 0 {r}
r4 x4 0 {r}
r5 x5 0 {r}
r6 x6 0 {r}
r7 x7 0 {r}
r8 x8 0 {r}
c1 n2 0 {c}
c2 n3 0 {c}
vout out 0 0

.control
ac dec 200 1k 100meg
let iout = i(vout)
wrdata ideal_biquad.txt iout
.endc
.end
