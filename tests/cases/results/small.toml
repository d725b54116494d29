# small.toml    test configuration of the results table
include = ["tests/cases/results/small.limits.toml", "tests/cases/results/small_own.toml"]
