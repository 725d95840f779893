include = "signoff/punlow.toml"
name = "punlow-design"

# benches that probe devices inside the core or instantiate its leaves, run on the schematic by make targets

[[bench]]
name = "pair"
deck = "benches/pair.sp"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[bench]]
name = "quiescent_branch"
deck = "benches/quiescent_branch.sp"
