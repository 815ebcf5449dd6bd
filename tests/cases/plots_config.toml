# gorkey plot test configuration, made up in the layout of a signoff configuration
include = "tests/cases/plots_limits.toml"

[[spec]]
name = "extractor_offset"
figure = "offset.offset_mv"
max = 1
unit = "mV"

[[spec]]
name = "regulator_offset"
figure = "loop.offset_mv"
max = 3
unit = "mV"
statistic = "sigma"
