punlow pair: adaptation pair current against OUT - FG, FG held at VREF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* the leaf is not a listed cell, so its schematic comes from the core netlist that make writes
.include ../build/xschem/core.spice
.include fixture.inc
.param vdd=1.8 swing={vdd/2-0.15}
vfg fg 0 {vdd/2}
* OUT swept from 0.15 V above VSS to 0.15 V below VDD
vsweep sweep 0 0
bout out 0 v={vdd/2}+{swing}*v(sweep)
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source seq_bias_en 1k
xen seq_bias_en 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
xenb seq_bias_en 0 0 vddd vddd enb sky130_fd_sc_hd__inv_1
xbias vdd 0 en enb itail iabp iabn irefp irefn irep 0 bias
xadapt 0 fg out vref irep trim0 trim1 0 adaptation_pair

* next-stage loads of the other bias outputs
xtail1 tail_a vref itail itail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
xtail2 tail_a tail_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xabp iabp iabp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xabn iabn iabn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp irefp irefp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn irefn irefn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save i(vfg) v(out) v(fg)
dc vsweep -1 1 2m
let into_fg = i(vfg)
meas dc pair_positive_pa find into_fg at=1
meas dc pair_negative_pa find into_fg at=-1
meas dc above_zero find into_fg at=0.01
meas dc below_zero find into_fg at=-0.01
meas dc out_above find v(out) at=0.01
meas dc out_below find v(out) at=-0.01
let i_sat_positive_pa = 1e12*pair_positive_pa
let i_sat_negative_pa = -1e12*pair_negative_pa
let pair_resistance_gohm = 1e-9*(out_above-out_below)/(above_zero-below_zero)
print i_sat_positive_pa i_sat_negative_pa pair_resistance_gohm
.endc
.end
