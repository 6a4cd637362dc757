* A short ECCII-like body for the mismatch-group tests, written for them
.subckt case Y X Z VDD VSS
XQUAD QA QA ED IA2 IA2 ED C3 QA IB C4 IA2 IB VSS gain_quad
XMSI IA1 IA1 VSS VSS sg13_hv_nmos w=10u l=8u ng=1
XMNCP NNC GN VSS VSS sg13_hv_nmos w=15.04u l=1u ng=1
XMNO NN GN VSS VSS sg13_hv_nmos w=15u l=1u ng=1 m=4
.ends
