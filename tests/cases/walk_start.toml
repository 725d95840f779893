include = "signoff/punlow.toml"
name = "punlow-walk-start"

# one transistor run of the full-swing tone started from the model's walk, run by make model-walk
[[bench]]
name = "walk_start"
deck = "benches/walk_start.sp"
minutes = 20
