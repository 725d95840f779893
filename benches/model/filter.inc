* input filter alone: INF driven with IN at AC ground, the current into INF and the current
* that reaches IN
vin in 0 {vdd/2}
vinf inf 0 {vdd/2} ac 1
xfilter in inf 0 input_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
ac dec 20 10 10meg
let output_admittance = -i(vinf)/v(inf)
let transfer_admittance = -i(vin)/v(inf)
wrdata filter.dat output_admittance transfer_admittance
.endc
