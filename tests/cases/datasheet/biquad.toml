# Datasheet case: filter configuration
include = "tests/cases/datasheet/biquad.limits.toml"

[[spec]]
name = "clock_gap_min"
figure = "clock.gap_min_ps"
min = 150.0
unit = "ps"
about = "Non-overlap gap between the phases, the smaller of the two"
