* Small-signal stand-in for the ECCII cells
* The follower integrates Y - X at the X pin and drives X through ro, so its loop gain is the integrator times
* the divider of ro and the load. Currents are into the terminals, and i_z = k i_x (1 + s lead) / (1 + s lag).
.subckt eccii Y X Z IA1 IA2 IB IF VDD VSS fa=10meg ro=25k k=1 lag=0 lead=0 rz=2meg cz=0 cx=1e-18
* integrator with unity gain at fa
eint int VSS Y X 1e6
rint int intc 1k
cint intc VSS {1e6 / (6.283185307179586 * fa * 1k)}
eout xo VSS intc VSS 1
rout xo xi {ro}
vsx X xi 0
cx X VSS {cx}

* lag as a current divider
flag VSS lagn vsx {k}
rlag lagn lagm 1k
vlag lagm VSS 0
clag lagn VSS {lag / 1k}

* lead as a resistor and a capacitor driven by a copy of the lag current
flead VSS leadn vlag 1
rleadn leadn VSS 1k
elead leadv VSS leadn VSS 1
rlead leadv leadm 1k
clead leadv leadm {lead / 1k}
vlead leadm VSS 0

* Z
fz Z VSS vlead 1
rz Z VSS {rz}
cz Z VSS {cz}

* bias pins
ra1 IA1 VSS 10k
ra2 IA2 VSS 10k
rb VDD IB 10k
rf IF VSS 10k
.ends

* The ECCII- stand-in is the same cell with the Z current turned over
.subckt eccii_minus Y X Z IA1 IA2 IB IF VDD VSS fa=10meg ro=25k k=1 lag=0 lead=0 rz=2meg cz=0 cx=1e-18
xplus Y X Z IA1 IA2 IB IF VDD VSS eccii fa={fa} ro={ro} k={-k} lag={lag} lead={lead} rz={rz} cz={cz} cx={cx}
.ends
