# Three corners and one row of each kind, for tests/test_worst_corner.tcl

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "loss"
figure = "sp.il_db"
max = 1.5
unit = "dB"
at = {temp = [-40, 125]}

[[spec]]
name = "bias"
figure = "dc.bias_ua"
min = 10
max = 20
unit = "uA"

[[spec]]
name = "spread"
figure = "sp.il_db"
unit = "dB"
stretch = true

[[spec]]
name = "offset_sigma"
figure = "pair.vos_mv"
samples = 30
statistic = "sigma"
unit = "mV"
stretch = true

[[spec]]
name = "settling"
figure = "step.settle_ns"
max = 50
unit = "ns"
about = "in none of the CSV files"
