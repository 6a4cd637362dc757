* cell, extracted by Magic
.subckt cell A B C VDD VSS
X0 a g VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X1 VSS g a VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X2 a g VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=5u pre_layout=0
X3 a g VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X4 b A VDD VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X5 b A VDD VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X6 C b VSS VSS npn13g2 nx=1
X7 C b VSS VSS npn13g2 nx=1 selft=1
X8 A B cap_cmim l=20.765u w=20.765u
Cw0 A B 1.5e-15
Cw1 a VSS 2e-16
.ends cell
