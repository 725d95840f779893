include = "signoff/punlow.toml"
name = "punlow-pair-walk"

# OUT's walk at full swing under mismatch: 8 samples of the 300 ms thd record on the drawn
# core take about 12 minutes each, so this runs outside CI by make pair-walk
[[spec]]
name = "pair_walk"
figure = "thd.out_mean_minus_vref_mv"
min = -60
max = 60
unit = "mV"
samples = 8
statistic = "3sigma"
about = "OUT's settled mean minus VREF at the full THD swing under mismatch, mean and three sigma"

[[spec]]
name = "pair_walk_thd"
figure = "thd.thd_pct"
max = 1.0
unit = "%"
samples = 8
about = "THD at the full swing in each mismatch sample of pair_walk"
