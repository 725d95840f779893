punlow ac: midband gain and band edges at trim code 01
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc
.param vdd=1.8 bias_on=1 preset_on=0
.include static_control.inc
vin in_source 0 {vdd/2} ac 1
rin in_source in 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(vref) @m.xdut.xcore.xadapt.xmt.msky130_fd_pr__pfet_01v8[id]

* operating point: the loop holds FG at VREF whatever the pair does, so OUT is checked
op
let out_minus_vref_mv = 1000*(v(out)-v(vref))
let pair_current_pa = 1e12*@m.xdut.xcore.xadapt.xmt.msky130_fd_pr__pfet_01v8[id]
print out_minus_vref_mv pair_current_pa

ac dec 50 0.5 10meg
let gain = v(out)/v(in)
wrdata ac.dat gain
.endc
.end
