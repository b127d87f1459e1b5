kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "output"
figure = "fast.vout"
min = 2.9
unit = "V"

[[spec]]
name = "supply"
figure = "slow.supply_ua"
max = 30
unit = "uA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "reverse"
figure = "fast.reverse_pct"
max = 5
unit = "%"
samples = 3

[[spec]]
name = "gap"
figure = "nonoverlap.min_gap_ns"
min = 4
unit = "ns"
samples = 3
