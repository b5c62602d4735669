# configuration of the results table test
include = "tests/cases/results_limits.toml"

[[spec]]
name = "dac_range"
figure = "dac.range_mv"
min = 22
unit = "mV"
