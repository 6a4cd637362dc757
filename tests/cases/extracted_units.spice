* units, extracted by Magic
.subckt units C1 C2 B1 E1 VDD VSS
X0 a g VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X10 C1 B1 E1 VSS npn13g2 nx=1
X11 C1 B1 E1 VSS npn13g2 nx=1
X12 C1 B1 E1 VSS npn13g2 nx=1
X13 C2 B1 E1 VSS npn13g2 nx=1
X14 C1 B1 E1 VSS npn13g2 nx=2
X20 B1 B1 E1 VSS npn13g2 nx=1 le=0.9u
X21 B1 B1 E1 VSS npn13g2 nx=1 le=9e-7
X30 VSS VSS VSS VSS npn13g2 nx=1
X31 VSS VSS E1 VSS npn13g2 nx=1
X32 VDD VDD VDD VDD sg13_hv_pmos ad=1.53p pd=9.68u as=0 ps=0 w=4.5u l=1u pre_layout=0
X33 VSS VSS VSS VDD npn13g2 nx=1
Cw0 C1 VSS 1.5e-15
.ends units
