# Project rows for the numerical-error tests
include = "tests/cases/numerical_error_limits.toml"

[[spec]]
name = "frequency"
figure = "alpha.f_mhz"
unit = "MHz"
min = 3
max = 30
