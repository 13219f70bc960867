include = "tests/cases/worst_corner/limits.toml"

# two conditions, so each point names both
[[spec]]
name = "isolation"
figure = "sp.iso_db"
min = 20
unit = "dB"
corners = ["tt", "ss"]
at = {vdd = [1.6, 2.0], temp = 125}
