* Ideal ECCII of controlled sources, hand-written: v_x = v_y, i_y = 0, i_z = polarity k i_x, currents into the
* terminals. A reference model for the agreement study, never part of a signed-off cell.
.subckt eccii_ideal y x z params: k=1 polarity=1
* X follows Y; the 0 V source senses i_x, the current into X
ex xi 0 y 0 1
vsx x xi 0
* Z delivers polarity k i_x into its terminal
fz z 0 vsx {polarity * k}
.ends eccii_ideal
