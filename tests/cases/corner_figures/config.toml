include = "tests/cases/corner_figures/limits.toml"

[[bench]]
name = "sp"
deck = "benches/sp.spice"

[[bench]]
name = "noise"
deck = "benches/noise.spice"
post = "python3 -m measure.noise_figure"

[[bench]]
name = "op"
deck = "benches/op.spice"

[[fault]]
patch = "tests/faults/reversed_port.patch"
fails = "spec:s21"

[[fault]]
patch = "tests/faults/no_row.patch"
fails = "spec:gain"
