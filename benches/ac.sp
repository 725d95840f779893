punlow ac: gain and band edges at trim code 01
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.param vdd=1.8

* supplies and sources
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vmid mid 0 {vdd/2}
vref vrefs 0 {vdd/2}
rref vrefs vref 1k
vin ins 0 {vdd/2} ac 1
rin ins in 1k
vbias_en ens 0 {vdd}
ren ens seq_bias_en 1k
vpreset prs 0 0
rpr prs seq_preset 1k
vready rds 0 {vdd}
rrd rds seq_ready 1k
vtrim0 t0s 0 {vdd}
rt0 t0s trim0 1k
vtrim1 t1s 0 0
rt1 t1s trim1 1k

xdut vdd 0 vddd in vref out ready trim0 trim1 seq_bias_en seq_preset seq_ready punlow
cl out 0 5p
rl out mid 1meg
cready ready 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(vref) @m.xdut.xcore.xadapt.xmt.msky130_fd_pr__pfet_01v8[id]
op
print v(out)-v(vref)
let out_minus_vref_mv = 1000*(v(out)-v(vref))
let pair_current_pa = 1e12*@m.xdut.xcore.xadapt.xmt.msky130_fd_pr__pfet_01v8[id]
print out_minus_vref_mv pair_current_pa
ac dec 20 1 10meg
let gain = v(out)/v(in)
let gdb = db(gain)
meas ac gain_1k_db find gdb at=1k
let gl = gain_1k_db - 3
meas ac lower_edge_hz when gdb=gl rise=1
meas ac upper_edge_hz when gdb=gl fall=1
.endc
.end
