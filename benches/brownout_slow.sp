Punlow slow brown-out: 50 ms falls of VDD with EN and READY high, READY's fall against VDD crossing the supply monitor's trip
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include load.inc
.param vdd=1.8

* timing of the record: a 1 ms power-up with EN high, the power-up count and a wake, then
* falls in 50 ms to 1.0 V and to 1.3 V, each held 1 ms at its floor, back up in 1 ms and
* followed by the count after the return and a wake (128 + 12 cycles, 4.3 ms) with margin
.param ramp=1m hold=1m back=1m recover=5.5m
.param f1=50m
.param t1=6.5m
.param t2={t1+f1+hold+back+recover}
.param t_end={t2+f1+hold+back+recover}
.csparam t1={t1}
.csparam t2={t2}
.csparam t_end={t_end}
.csparam supply={vdd}

* one regulator rail for the analog and the logic supply
vdd vdd 0 pwl(0 0 {ramp} {vdd}
+ {t1} {vdd} {t1+f1} 1.0 {t1+f1+hold} 1.0 {t1+f1+hold+back} {vdd}
+ {t2} {vdd} {t2+f1} 1.3 {t2+f1+hold} 1.3 {t2+f1+hold+back} {vdd}
+ {t_end} {vdd})
edig vddd 0 vdd 0 1

.include rail.inc

* the por cell's nodes carry picoamperes while VDD ramps
.option abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
set fall_count = 2
set starts = ( $&t1 $&t2 $&t_end )
set falls = ( 50m 50m )
set floors = ( 1.0 1.3 )
.endc

.include brownout_measure.inc
.end
