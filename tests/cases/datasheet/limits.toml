# Corners and rows for the datasheet tests, in the form of signoff/sanlyx.limits.toml
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
hbt = "typ"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
res = "bcs"
cap = "bcs"
hbt = "wcs"
vdd = 3.3
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
res = "wcs"
cap = "wcs"
hbt = "bcs"
vdd = 3.3
temp = 125

[[spec]]
name = "lp_f0"
about = "LP f0, untrimmed, 150 kHz within 25 %"
figure = "lp_ac.f0_khz"
cell = "biquad"
unit = "kHz"
min = 112.5
max = 187.5

[[spec]]
name = "k_error"
about = "ECCII current gain over I_B / I_A, within 3 %"
figure = "k.k_over_nominal"
cell = "eccii"
min = 0.97
max = 1.03
at = {kratio = [0.5, 1.0], ydc = [0.0]}

[[spec]]
name = "k_error_mc"
about = "ECCII current gain over I_B / I_A under mismatch, Y at VCM"
figure = "k.k_over_nominal"
cell = "eccii"
min = 0.97
max = 1.03
samples = 3
at = {kratio = [1.0], ydc = [0.0]}

[[spec]]
name = "eccii_r_x"
about = "largest |v(x) / i_x| from 1 kHz to 500 kHz"
figure = "eccii_ac.r_x_ohm"
cell = "eccii"
unit = "ohm"
max = 100
corners = ["tt", "slow_cold"]
reason = "the test needs a row with its own corners"

[[spec]]
name = "eccii_tau"
about = "ECCII delay from the phase of i_z / i_x at 150 kHz"
figure = "eccii_ac.tau_ns"
cell = "eccii"
unit = "ns"
stretch = true
