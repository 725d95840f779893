include = "signoff/punlow.toml"
name = "punlow-sag"

# whole circuit through a sag of VDD from 1.8 V to 1.0 V over 50 ms and back, EN high;
# run by make sag at tt and ss_cold, outside CI, since each record takes a long time
[[bench]]
name = "sag"
deck = "benches/sag.sp"
minutes = 120
