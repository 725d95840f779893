include = "signoff/punlow.toml"
name = "punlow-crossings"

# crossings of the specification's ranges that the four locked corners leave out
[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_low_supply"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ss_high_supply"
process = "ss"
vdd = 1.98
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.98
temp = 70
res = "high"
cap = "high"
