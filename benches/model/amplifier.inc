* closed loop as in the ac bench
vloop out outf 0

* AC shorts of X (the first-stage output), OUT and FG: each a large capacitor behind a
* zero-volt source that reads its current, switched in by alter so the operating point stays
vxs iabn x_short 0
cxs x_short 0 1e-30
vos out out_short 0
cos out_short 0 1e-30
vfs xcore.fg fg_short 0
cfs fg_short 0 1e-30

* test currents
ix 0 iabn dc 0 ac 0
iout 0 out dc 0 ac 0
ifg 0 xcore.fg dc 0 ac 0

* short-circuit currents as voltages, for noise
hx x_noise 0 vxs 1
hfg fg_noise 0 vfs 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
op
let out_minus_vref_mv = 1000*(v(out)-v(vref))
let fg_minus_vref_mv = 1000*(v(xcore.fg)-v(vref))
print out_minus_vref_mv fg_minus_vref_mv

* transistors' closed loop, IN to OUT
alter vin ac = 1
ac dec 20 0.1 10meg
let gain = v(out)/v(in)
let fg_in = v(xcore.fg)/v(in)
wrdata closed.dat gain fg_in
alter vin ac = 0

* first stage: X shorted, VREF driven
alter cxs = 1
alter vref ac = 1
ac dec 20 0.1 10meg
let input_transconductance = i(vxs)/(v(vref)-v(xcore.fg))
wrdata input_stage.dat input_transconductance
alter vref ac = 0

* node X: OUT shorted, current into X
alter cxs = 1e-30
alter cos = 1
alter ix ac = 1
ac dec 20 0.1 10meg
let x_admittance = 1/v(iabn)
let out_short_current = i(vos)/v(iabn)
wrdata node_x.dat x_admittance out_short_current
alter ix ac = 0

* node OUT: X shorted, current into OUT
alter cos = 1e-30
alter cxs = 1
alter iout ac = 1
ac dec 20 0.1 10meg
let out_admittance = 1/v(out)
let fg_out = v(xcore.fg)/v(out)
let x_short_current = i(vxs)/v(out)
wrdata node_out.dat out_admittance fg_out x_short_current
alter iout ac = 0

* node FG: X and OUT shorted, current into FG, then IN driven
alter cos = 1
alter ifg ac = 1
ac dec 20 0.1 10meg
let fg_admittance = 1/v(xcore.fg)
wrdata node_fg.dat fg_admittance
alter ifg ac = 0
alter vin ac = 1
ac dec 20 0.1 10meg
let fg_ratio_in = v(xcore.fg)/v(in)
wrdata fg_in.dat fg_ratio_in
alter vin ac = 0

* noise: the first stage's short-circuit current, then the current into a shorted FG
noise v(x_noise) vref dec 10 1 1meg
setplot previous
wrdata noise_x.dat onoise_spectrum
setplot ac1
alter cfs = 1
noise v(fg_noise) vref dec 10 0.1 100k
setplot previous
wrdata noise_fg.dat onoise_spectrum
setplot ac1
alter cfs = 1e-30
alter cxs = 1e-30
alter cos = 1e-30

* transistors' input-referred noise, as the noise bench
alter vin ac = 1
noise v(out) vin dec 50 100 10k
let input_noise_uvrms = 1e6*inoise_total
print input_noise_uvrms
.endc
