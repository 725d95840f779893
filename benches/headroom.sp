punlow headroom: V_DS - V_DSsat of every stacked branch at the operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../spice/punlow.spice
.include fixture.inc
.include load.inc
.param vdd=1.62 bias_on=1 preset_on=0
.include static_control.inc
vin in_source 0 {vdd/2}
rin in_source in 1k

.control
set num_threads=1
op
let input_pair_m1_mv = 1000*(abs(@m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let input_pair_m2_mv = 1000*(abs(@m.xdut.xcore.xpair.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpair.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let input_mirror_m4_mv = 1000*(abs(@m.xdut.xcore.xpair.xm4u.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xpair.xm4u.msky130_fd_pr__nfet_01v8[vdsat]))
let tail_source_mv = 1000*(abs(@m.xdut.xbias.xm13.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xm13.msky130_fd_pr__pfet_01v8[vdsat]))
let output_pfet_mv = 1000*(abs(@m.xdut.xcore.xout.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xout.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let output_nfet_mv = 1000*(abs(@m.xdut.xcore.xout.xmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xout.xmn.msky130_fd_pr__nfet_01v8[vdsat]))
let classab_pfet_mv = 1000*(abs(@m.xdut.xcore.xout.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xout.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let classab_nfet_mv = 1000*(abs(@m.xdut.xcore.xout.xmfn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xout.xmfn.msky130_fd_pr__nfet_01v8[vdsat]))
let classab_source_mv = 1000*(abs(@m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[vdsat]))
let classab_sink_mv = 1000*(abs(@m.xdut.xbias.xm16u.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm16u.msky130_fd_pr__nfet_01v8[vdsat]))
let reference_p_sink_mv = 1000*(abs(@m.xdut.xbias.xm17u.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm17u.msky130_fd_pr__nfet_01v8[vdsat]))
let reference_n_source_mv = 1000*(abs(@m.xdut.xbias.xm15.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xm15.msky130_fd_pr__pfet_01v8[vdsat]))
let replica_sink_vref_mv = 1000*(abs(@m.xdut.xcore.xadapt.xmsi0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xadapt.xmsi0.msky130_fd_pr__nfet_01v8[vdsat]))
let replica_sink_out_mv = 1000*(abs(@m.xdut.xcore.xadapt.xmst0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xadapt.xmst0.msky130_fd_pr__nfet_01v8[vdsat]))
let replica_cascode_vref_mv = 1000*(abs(@m.xdut.xcore.xadapt.xmci.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xadapt.xmci.msky130_fd_pr__nfet_01v8[vdsat]))
let replica_cascode_out_mv = 1000*(abs(@m.xdut.xcore.xadapt.xmct.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xadapt.xmct.msky130_fd_pr__nfet_01v8[vdsat]))
let replica_source_mv = 1000*(abs(@m.xdut.xbias.xm20.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xm20.msky130_fd_pr__pfet_01v8[vdsat]))
print input_pair_m1_mv input_pair_m2_mv input_mirror_m4_mv tail_source_mv output_pfet_mv output_nfet_mv classab_pfet_mv classab_nfet_mv classab_source_mv classab_sink_mv reference_p_sink_mv reference_n_source_mv replica_sink_vref_mv replica_sink_out_mv replica_cascode_vref_mv replica_cascode_out_mv replica_source_mv
.endc
.end
