# Datasheet case: filter configuration
include = "tests/cases/datasheet/biquad.limits.toml"

[[spec]]
name = "clock_gap_min"
figure = "clock.gap_min_ps"
min = 150.0
unit = "ps"
about = "Non-overlap gap between the phases, the smaller of the two"

[[spec]]
name = "cr1_input_switch_tau"
figure = "switch_ron.tau_in_ps"
max = 500.0
unit = "ps"
about = "Worst on-resistance of the CR1 input switch over the input window, with the 1 kOhm source in series, times CR1. The branch must settle to 0.01 % within a 4.6 ns phase, and 4.6 ns / ln(10^4) = 0.5 ns"

[[spec]]
name = "trim_margin_down"
figure = "margin.trim_margin_down_pct"
min = 0.0
unit = "%"
samples = 16
statistic = "3sigma"
corners = ["tt", "fast", "slow_hot"]
reason = "the nominal reach of the trim is smallest at these corners, downward at tt and fast and upward at slow_hot"
about = "G that trims the model to 500 kHz above G at code 0, mean less three sigma over mismatch"

[[spec]]
name = "trim_margin_down_nominal"
figure = "margin.trim_margin_down_pct"
min = 0.0
unit = "%"
about = "G that trims the model to 500 kHz above G at code 0, without mismatch"
