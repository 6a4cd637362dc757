* Controlled-source stand-in for the ECCII cells, for testing the benches' arithmetic only
* i_z = gain * i_x + offset, currents into the terminals; X follows Y exactly
.subckt eccii Y X Z IA1 IA2 IB IF VDD VSS gain=0.7 offset=1u
ex xi VSS Y VSS 1
vsx X xi 0
fz Z VSS vsx {gain}
iz Z VSS {offset}
ra1 IA1 VSS 10k
ra2 IA2 VSS 10k
rb VDD IB 10k
rf IF VSS 10k
.ends

.subckt eccii_minus Y X Z IA1 IA2 IB IF VDD VSS gain=-0.7 offset=1u
ex xi VSS Y VSS 1
vsx X xi 0
fz Z VSS vsx {gain}
iz Z VSS {offset}
ra1 IA1 VSS 10k
ra2 IA2 VSS 10k
rb VDD IB 10k
rf IF VSS 10k
.ends
