* closed loop as in the ac bench
vloop out outf 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
op

* IN to OUT through the input filter, as the ac bench sweeps it
alter vin ac = 1
ac dec 50 0.5 10meg
let gain = v(out)/v(in)
wrdata whole_closed.dat gain

* input-referred noise, as the noise bench
noise v(out) vin dec 50 100 10k
let whole_noise_uvrms = 1e6*inoise_total
print whole_noise_uvrms
.endc
