include = "tests/cases/worst_corner/no_such.limits.toml"

[[spec]]
name = "isolation"
figure = "sp.iso_db"
min = 20
unit = "dB"
