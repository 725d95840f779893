include = "signoff/punlow.toml"
name = "punlow-switching-sweep"

# the switching-ripple bench from 30 kHz to 2 MHz, run by make switching-sweep outside CI;
# the records at 500 kHz and above take longer than the bench's 40 minutes on one thread
patience = 12
