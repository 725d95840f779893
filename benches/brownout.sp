Punlow brown-out: falls of VDD with EN and READY high, READY's fall against VDD crossing the supply monitor's trip
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/punlow.spice
.include load.inc
.param vdd=1.8

* timing of the record: a 1 ms power-up with EN high, the power-up count and a wake, then
* eight falls from the supply, to 1.0 V in 10 us, 100 us, 1 ms and 10 ms and the same to 1.3 V,
* each held 1 ms at its floor, back up in 1 ms and followed by the count after the return and a
* wake (128 + 12 cycles, 4.3 ms) with margin
.param ramp=1m hold=1m back=1m recover=5.5m
.param f1=10u f2=100u f3=1m f4=10m
.param t1=6.5m
.param t2={t1+f1+hold+back+recover}
.param t3={t2+f2+hold+back+recover}
.param t4={t3+f3+hold+back+recover}
.param t5={t4+f4+hold+back+recover}
.param t6={t5+f1+hold+back+recover}
.param t7={t6+f2+hold+back+recover}
.param t8={t7+f3+hold+back+recover}
.param t_end={t8+f4+hold+back+recover}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam t6={t6}
.csparam t7={t7}
.csparam t8={t8}
.csparam t_end={t_end}
.csparam supply={vdd}

* one regulator rail for the analog and the logic supply
vdd vdd 0 pwl(0 0 {ramp} {vdd}
+ {t1} {vdd} {t1+f1} 1.0 {t1+f1+hold} 1.0 {t1+f1+hold+back} {vdd}
+ {t2} {vdd} {t2+f2} 1.0 {t2+f2+hold} 1.0 {t2+f2+hold+back} {vdd}
+ {t3} {vdd} {t3+f3} 1.0 {t3+f3+hold} 1.0 {t3+f3+hold+back} {vdd}
+ {t4} {vdd} {t4+f4} 1.0 {t4+f4+hold} 1.0 {t4+f4+hold+back} {vdd}
+ {t5} {vdd} {t5+f1} 1.3 {t5+f1+hold} 1.3 {t5+f1+hold+back} {vdd}
+ {t6} {vdd} {t6+f2} 1.3 {t6+f2+hold} 1.3 {t6+f2+hold+back} {vdd}
+ {t7} {vdd} {t7+f3} 1.3 {t7+f3+hold} 1.3 {t7+f3+hold+back} {vdd}
+ {t8} {vdd} {t8+f4} 1.3 {t8+f4+hold} 1.3 {t8+f4+hold+back} {vdd}
+ {t_end} {vdd})
edig vddd 0 vdd 0 1

.include rail.inc

* the por cell's nodes carry picoamperes while VDD ramps
.option abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
set fall_count = 8
set starts = ( $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7 $&t8 $&t_end )
set falls = ( 10u 100u 1m 10m 10u 100u 1m 10m )
set floors = ( 1.0 1.0 1.0 1.0 1.3 1.3 1.3 1.3 )
.endc

.include brownout_measure.inc
.end
