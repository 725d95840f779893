Punlow bias start-up from EN, with every output on its next stage
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/bias.spice

* supplies
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vdig vdig 0 {vdd}

* enable through kit inverters on their own supply
vctl ctl_src 0 pwl(0 0 10u 0 10.001u {vdd})
rctl ctl_src ctl 1k
xinv1 ctl 0 0 vdig vdig enb sky130_fd_sc_hd__inv_1
xinv2 enb 0 0 vdig vdig en sky130_fd_sc_hd__inv_1

xbias vdd 0 en enb itail iabp iabn irefp irefn irep 0 bias

* ITAIL into an lvt input pair at mid-supply
vmtail itail tail 0
vref vref_src 0 {vdd/2}
rref vref_src vref 1k
xpair1 pair1 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair2 pair2 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmload1 pair1 pair1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2 pair2 pair2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IABP into a diode lvt pfet
vmabp iabp abp 0
xabp abp 0 0 abp sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IABN from a diode nfet on the load supply
vmabn abn iabn 0
xabn vload vload abn 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IREFP from a stack of two diode lvt pfets
vmrefp refp irefp 0
xrefp1 refp1 refp1 vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefp2 refp refp refp1 refp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IREFN into a stack of two diode nfets
vmrefn irefn refn 0
xrefn1 refn refn refn1 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn2 refn1 refn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IREP into a diode nfet
vmrep irep rep 0
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=gear

.control
set num_threads=1
save v(vdd) v(en) v(tail) v(abp) v(abn) v(refp) v(refn) v(rep) i(vdd) i(vmtail) i(vmabp) i(vmabn) i(vmrefp) i(vmrefn) i(vmrep)

* power-down leakage from VDD, EN low
op
let ileak_na = -i(vdd)*1e9
print ileak_na

tran 10n 200u 0 100n

* final values, late in the run
meas tran itail_final avg i(vmtail) from=180u to=200u
meas tran iabp_final avg i(vmabp) from=180u to=200u
meas tran iabn_final avg i(vmabn) from=180u to=200u
meas tran irefp_final avg i(vmrefp) from=180u to=200u
meas tran irefn_final avg i(vmrefn) from=180u to=200u
meas tran irep_final avg i(vmrep) from=180u to=200u
meas tran idd_final avg i(vdd) from=180u to=200u

* start-up time, EN at mid-supply to the last exit from the 10% band
let en_level = v(vdd)[0]/2
meas tran t_enable when v(en)=$&en_level rise=1
* a final ITAIL under 50 nA keeps band above 1, so a bias that never started fails the measure
let band = abs(i(vmtail)/itail_final - 1) + (itail_final lt 50n)
meas tran t_settled when band=0.1 fall=last

let bias_start_us = (t_settled - t_enable)*1e6
let itail_na = itail_final*1e9
let iabp_na = iabp_final*1e9
let iabn_na = iabn_final*1e9
let irefp_na = irefp_final*1e9
let irefn_na = irefn_final*1e9
let irep_na = irep_final*1e9
let ibias_na = -idd_final*1e9 - itail_na - iabp_na - irefn_na - irep_na
print bias_start_us itail_na iabp_na iabn_na irefp_na irefn_na irep_na ibias_na

* load node voltages
meas tran v_tail avg v(tail) from=180u to=200u
meas tran v_abp avg v(abp) from=180u to=200u
meas tran v_abn avg v(abn) from=180u to=200u
meas tran v_refp avg v(refp) from=180u to=200u
meas tran v_refn avg v(refn) from=180u to=200u
meas tran v_rep avg v(rep) from=180u to=200u
.endc
.end
