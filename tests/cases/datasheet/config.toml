# Configuration for the datasheet tests; the project row follows the included rows
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "k_unity_systematic"
about = "k at k = 1 within 0.5 %"
figure = "k.k_over_nominal"
cell = "eccii"
min = 0.995
max = 1.005
at = {kratio = 1.0, ydc = [-0.8, 0.0, 0.8]}

[[spec]]
name = "k_sigma_mc"
about = "sigma of k over 3 samples"
figure = "k.k_over_nominal"
cell = "eccii"
max = 0.01
samples = 3
statistic = "sigma"
at = {kratio = [1.0], ydc = [0.0]}
