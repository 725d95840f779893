punlow core_ac: midband gain at 1 kHz of the drawn core, fed by the bias schematic
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include load.inc
.param vdd=1.8

vdd vdd 0 {vdd}
vref vref_source 0 {vdd/2}
rref vref_source vref 1k
vin in_source 0 {vdd/2} ac 1
rin in_source in 1k

* controls as after wake: enabled, preset open, trim code 01, boost off
ven en_source 0 {vdd}
ren en_source en 1k
venb enb_source 0 0
renb enb_source enb 1k
vpreset preset_source 0 0
rpreset preset_source preset 1k
vpresetb presetb_source 0 {vdd}
rpresetb presetb_source presetb 1k
vtrim0 trim0_source 0 {vdd}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vboost boost_source 0 0
rboost boost_source boost 1k
rboost_full boost_source boost_full 1k

* OUT and OUTF joined here as in the level above
xcore vdd 0 in vref out out itail iabp iabn irefp irefn irep en enb preset presetb trim0 trim1 boost boost_full core
xbias vdd 0 en enb itail iabp iabn irefp irefn irep 0 bias

.control
set num_threads=1
save v(out) v(in) v(vref)

op
let out_minus_vref_mv = 1000*(v(out)-v(vref))
print out_minus_vref_mv

ac dec 20 100 10k
meas ac out_1k_db find vdb(out) at=1e3
meas ac in_1k_db find vdb(in) at=1e3
let gain_1k_db = out_1k_db - in_1k_db
print gain_1k_db
.endc
.end
