# Datasheet case: core configuration
include = "tests/cases/datasheet/core.limits.toml"
