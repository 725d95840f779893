v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=FG}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=PRESET}
C {devices/ipin.sym} -200 120 0 0 {name=p6 lab=PRESETB}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=PRESET_OUT}
C {devices/ipin.sym} -200 160 0 0 {name=p8 lab=PRESET_OUTB}
C {devices/ipin.sym} -200 180 0 0 {name=p9 lab=HOLD}
C {devices/ipin.sym} -200 200 0 0 {name=p10 lab=HOLDB}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MSN1 L=0.5 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {inner gate, both gates 36 kohm at ss_cold} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MSP1 L=0.5 W=3.36 nf=2 mult=1 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l5 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 520 70 0 1 {name=l7 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {lvt conducts at ss_cold mid-supply} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MSN2 L=0.5 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l9 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=PRESET_OUT}
C {devices/lab_pin.sym} 920 130 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {outer gate, own control so out can be held apart from fg} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=MSP2 L=0.5 W=3.36 nf=2 mult=1 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=PRESET_OUTB}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {outer gate, same as inner} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MTN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l17 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 80 300 0 0 {name=l18 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 120 330 0 1 {name=l19 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 120 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {holds m at vref while open} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=MTP L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l21 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 520 270 0 1 {name=l23 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {holds m at vref while open} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MDN L=0.5 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l25 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 880 300 0 0 {name=l26 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 920 330 0 1 {name=l27 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 920 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {dummy of msn1, gate on fg so that no n+ leaks there; 1.3 um with mdp keeps the release step within 2 mV from ss_cold to ff_hot} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=MDP L=0.5 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l29 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l30 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l31 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {half-size dummy of msp1, gate on fg} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 300 0 0 {name=MBP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l33 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l35 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {p+ on fg balances the n+ of msn1 at 70 c} 1760 250 0 0 0.2 0.2 {}
