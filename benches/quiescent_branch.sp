punlow quiescent_branch: output-branch current with no resistive load, on the core's schematic
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.param vdd=1.8 bias_on=1 preset_on=0
.include fixture.inc
cload out 0 5p
.include static_control.inc
vin in_source 0 {vdd/2}
rin in_source in 1k

.control
set num_threads=1
save @m.xdut.xcore.xout.xmn.msky130_fd_pr__nfet_01v8[id]
* a transient, so that a start-up the operating point missed still shows
tran 1u 400u
meas tran output_nfet_current avg @m.xdut.xcore.xout.xmn.msky130_fd_pr__nfet_01v8[id] from=300u to=400u
let output_branch_na = 1e9*abs(output_nfet_current)
print output_branch_na
.endc
.end
