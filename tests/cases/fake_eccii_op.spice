* Controlled-source stand-in for the ECCII, with the inner nets that the operating-point deck probes
* X follows Y with an offset; i_z = gain * i_x + offset; the VDD pin draws 100 uA plus the IB sink
.subckt eccii Y X Z IA1 IA2 IB IF VDD VSS gain=0.7 offset=1u vxy=1m qa=2.0 ed=1.2 c3=2.1 c4=2.1 kg=1.9 ke=1.2 ccc=2.0 cce=1.2
ex xi VSS Y VSS 1
vxy xo xi {vxy}
vsx X xo 0
fz Z VSS vsx {gain}
iz Z VSS {offset}
ra1 IA1 VSS 10k
ra2 IA2 VSS 10k
rb VDD IB 10k
rf IF VSS 10k
rdd VDD VSS 33k
vqa qa VSS {qa}
ved ed VSS {ed}
vc3 c3 VSS {c3}
vc4 c4 VSS {c4}
vkg kg VSS {kg}
vke ke VSS {ke}
vccc ccc VSS {ccc}
vcce cce VSS {cce}
.ends
