* the full-swing tone with OUT's DC started at the model's settled walk
vloop out outf 0

.control
set num_threads=1
save v(out) v(vref)
tran 1u 100m 0 2u
meas tran out_early avg v(out) from=0 to=20m
meas tran out_late avg v(out) from=80m to=100m
meas tran vref_mean avg v(vref) from=0 to=100m
let walk_early_mv = 1000*(out_early - vref_mean)
let walk_late_mv = 1000*(out_late - vref_mean)
print walk_early_mv walk_late_mv
.endc
