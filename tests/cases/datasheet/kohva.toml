include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "stress"
about = "largest terminal voltage, slow range, 1.32 V"
figure = "slow.stress_v"
max = 3.6
unit = "V"
at = {vdd = 1.32}

[[bench]]
name = "fast"

[[bench]]
name = "slow"

[[bench]]
name = "nonoverlap"
