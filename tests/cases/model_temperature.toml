include = "signoff/punlow.toml"
name = "punlow-model-temperature"

# typical process at 1.8 V across the temperature range, for the model's record of the lower edge
[[corner]]
name = "tt_0c"
process = "tt"
vdd = 1.8
temp = 0

[[corner]]
name = "tt_10c"
process = "tt"
vdd = 1.8
temp = 10

[[corner]]
name = "tt_20c"
process = "tt"
vdd = 1.8
temp = 20

[[corner]]
name = "tt_35c"
process = "tt"
vdd = 1.8
temp = 35

[[corner]]
name = "tt_50c"
process = "tt"
vdd = 1.8
temp = 50

[[corner]]
name = "tt_60c"
process = "tt"
vdd = 1.8
temp = 60

[[corner]]
name = "tt_70c"
process = "tt"
vdd = 1.8
temp = 70

