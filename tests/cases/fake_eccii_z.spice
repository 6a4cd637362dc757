* Controlled-source stand-in for bench k's Z offset, for testing the deck's arithmetic only
* X follows Y about VCM with the given slope and shift; i_z = gain i_x + curvature i_x^2 + offset, currents
* into the terminals
.subckt eccii Y X Z IA1 IA2 IB IF VDD VSS gain=0.7 curvature=0 offset=1u shift=0 slope=1
bx xi VSS v = v(VDD) / 2 + {slope} * (v(Y) - v(VDD) / 2) + {shift}
vsx X xi 0
bz Z VSS i = {gain} * i(vsx) + {curvature} * i(vsx) * i(vsx) + {offset}
ra1 IA1 VSS 10k
ra2 IA2 VSS 10k
rb VDD IB 10k
rf IF VSS 10k
.ends

.subckt eccii_minus Y X Z IA1 IA2 IB IF VDD VSS gain=-0.7 curvature=0 offset=1u shift=0 slope=1
bx xi VSS v = v(VDD) / 2 + {slope} * (v(Y) - v(VDD) / 2) + {shift}
vsx X xi 0
bz Z VSS i = {gain} * i(vsx) + {curvature} * i(vsx) * i(vsx) + {offset}
ra1 IA1 VSS 10k
ra2 IA2 VSS 10k
rb VDD IB 10k
rf IF VSS 10k
.ends
