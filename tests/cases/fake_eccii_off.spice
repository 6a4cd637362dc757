* Code-0 stand-in for the ECCII cells
* VDD draws idd, and Y and Z leak through ry and rz to VSS, so every current flows into its terminal
.subckt eccii Y X Z IA1 IA2 IB IF VDD VSS idd=1u ry=10g rz=1g
isup VDD VSS {idd}
ry Y VSS {ry}
rz Z VSS {rz}
rx X VSS 1meg
.ends

.subckt eccii_minus Y X Z IA1 IA2 IB IF VDD VSS idd=1u ry=10g rz=1g
xplus Y X Z IA1 IA2 IB IF VDD VSS eccii idd={idd} ry={ry} rz={rz}
.ends
