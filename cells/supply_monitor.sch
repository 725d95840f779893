v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 80 -870 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 80 -840 0 0 {name=p3 lab=ENB}
C {devices/ipin.sym} 80 -810 0 0 {name=p4 lab=IMON}
C {devices/opin.sym} 80 -780 0 0 {name=p5 lab=SUPPLY_GOOD}
T {threshold} 240 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=M1A
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l1 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l3 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l4 sig_type=std_logic lab=diode_mid}
T {diode, two units, short enough for a fast start on imon} 240 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -900 0 0 {name=M1B
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -900 0 0 {name=l5 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 -900 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -930 0 1 {name=l7 sig_type=std_logic lab=diode_mid}
C {devices/lab_pin.sym} 570 -870 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {lower unit of the diode} 490 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=M2A
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l9 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l11 sig_type=std_logic lab=comparator_1}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l12 sig_type=std_logic lab=comparator_mid}
T {standard vt, long stack: trips near 1.43 V at tt, drifts less than hvt} 740 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -900 0 0 {name=M2B
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -900 0 0 {name=l13 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1070 -900 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 -930 0 1 {name=l15 sig_type=std_logic lab=comparator_2}
C {devices/lab_pin.sym} 1070 -870 0 1 {name=l16 sig_type=std_logic lab=comparator_1}
T {series unit} 990 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -900 0 0 {name=M2C
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l17 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l20 sig_type=std_logic lab=comparator_2}
T {upper unit} 1240 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -900 0 0 {name=M3
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1530 -900 0 0 {name=l21 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1570 -900 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1570 -930 0 1 {name=l23 sig_type=std_logic lab=comparator_mid}
C {devices/lab_pin.sym} 1570 -870 0 1 {name=l24 sig_type=std_logic lab=compare}
T {short drain unit keeps m2 off the comparator node} 1490 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=M4A
W=0.47
L=1
nf=1
mult=1
ad=0.1363 as=0.1363
pd=1.52 ps=1.52
nrd=0.617021 nrs=0.617021
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l25 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l27 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l28 sig_type=std_logic lab=sink_mid}
T {short drain unit, small capacitance on compare} 240 -555 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -600 0 0 {name=M4B
W=0.47
L=8
nf=1
mult=1
ad=0.1363 as=0.1363
pd=1.52 ps=1.52
nrd=0.617021 nrs=0.617021
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -600 0 0 {name=l29 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 -600 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -630 0 1 {name=l31 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} 570 -570 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {sink, about two imon against the comparator} 490 -555 0 0 0.16 0.16 {}
T {pair} 240 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=M16A
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l33 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l36 sig_type=std_logic lab=tail_1}
T {two units, one imon} 240 -135 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -180 0 0 {name=M16B
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -180 0 0 {name=l37 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 -180 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -210 0 1 {name=l39 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 570 -150 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {lower unit} 490 -135 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=M17
W=0.84
L=1
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l41 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l44 sig_type=std_logic lab=tail}
T {eight times m18, takes the tail while compare sits near VDD} 740 -135 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -180 0 0 {name=M18
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -180 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 -180 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 -210 0 1 {name=l47 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1070 -150 0 1 {name=l48 sig_type=std_logic lab=tail}
T {gate on VDD, so compare needs to fall only tens of mV} 990 -135 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -180 0 0 {name=M19
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l49 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l52 sig_type=std_logic lab=sense}
T {half of imon, half the tail} 1240 -135 0 0 0.16 0.16 {}
T {gain stage} 240 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=M5
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 240 0 0 {name=l53 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 320 240 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 210 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 270 0 1 {name=l56 sig_type=std_logic lab=low}
T {turns on once m18 takes the tail} 240 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 240 0 0 {name=M6A
W=0.63
L=8
nf=1
mult=1
ad=0.1827 as=0.1827
pd=1.84 ps=1.84
nrd=0.460317 nrs=0.460317
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 240 0 0 {name=l57 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 240 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 210 0 1 {name=l59 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 570 270 0 1 {name=l60 sig_type=std_logic lab=stage_1}
T {two units, one and a half imon, clear low quickly at start} 490 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=M6B
W=0.63
L=8
nf=1
mult=1
ad=0.1827 as=0.1827
pd=1.84 ps=1.84
nrd=0.460317 nrs=0.460317
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 240 0 0 {name=l61 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 820 240 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 210 0 1 {name=l63 sig_type=std_logic lab=stage_1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {lower unit} 740 285 0 0 0.16 0.16 {}
T {hysteresis} 240 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=M7A
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 660 0 0 {name=l65 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 660 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 630 0 1 {name=l67 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 320 690 0 1 {name=l68 sig_type=std_logic lab=hyst_1}
T {six units, a third of imon} 240 705 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 660 0 0 {name=M7B
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 660 0 0 {name=l69 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 660 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 630 0 1 {name=l71 sig_type=std_logic lab=hyst_1}
C {devices/lab_pin.sym} 570 690 0 1 {name=l72 sig_type=std_logic lab=hyst_2}
T {series unit} 490 705 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=M7C
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 660 0 0 {name=l73 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 820 660 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 630 0 1 {name=l75 sig_type=std_logic lab=hyst_2}
C {devices/lab_pin.sym} 820 690 0 1 {name=l76 sig_type=std_logic lab=hyst_3}
T {series unit} 740 705 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 660 0 0 {name=M7D
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 660 0 0 {name=l77 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1070 660 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 630 0 1 {name=l79 sig_type=std_logic lab=hyst_3}
C {devices/lab_pin.sym} 1070 690 0 1 {name=l80 sig_type=std_logic lab=hyst_4}
T {series unit} 990 705 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=M7E
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l81 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l83 sig_type=std_logic lab=hyst_4}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l84 sig_type=std_logic lab=hyst_5}
T {series unit} 1240 705 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 660 0 0 {name=M7F
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1530 660 0 0 {name=l85 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1570 660 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1570 630 0 1 {name=l87 sig_type=std_logic lab=hyst_5}
C {devices/lab_pin.sym} 1570 690 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {lower unit} 1490 705 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=M8
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 960 0 0 {name=l89 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 320 960 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 930 0 1 {name=l91 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 320 990 0 1 {name=l92 sig_type=std_logic lab=hyst}
T {adds the extra sink while low} 240 1005 0 0 0.16 0.16 {}
T {pull-up} 240 1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1380 0 0 {name=M9A
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1380 0 0 {name=l93 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 1380 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l95 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l96 sig_type=std_logic lab=pull_1}
T {three units, two thirds of imon} 240 1425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 1380 0 0 {name=M9B
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 1380 0 0 {name=l97 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 1380 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 1350 0 1 {name=l99 sig_type=std_logic lab=pull_1}
C {devices/lab_pin.sym} 570 1410 0 1 {name=l100 sig_type=std_logic lab=pull_2}
T {series unit} 490 1425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1380 0 0 {name=M9C
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1380 0 0 {name=l101 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 820 1380 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l103 sig_type=std_logic lab=pull_2}
C {devices/lab_pin.sym} 820 1410 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {lower unit} 740 1425 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1380 0 0 {name=M10
W=0.42
L=3
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 1380 0 0 {name=l105 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1070 1380 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 1350 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 1410 0 1 {name=l108 sig_type=std_logic lab=pgate}
T {diode, small load on pgate} 990 1425 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1380 0 0 {name=M11
W=0.84
L=2
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1380 0 0 {name=l109 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1320 1380 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1350 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l112 sig_type=std_logic lab=SUPPLY_GOOD}
T {two imon charge the output at start} 1240 1425 0 0 0.16 0.16 {}
T {output} 240 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=M12
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l113 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l115 sig_type=std_logic lab=SUPPLY_GOOD}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {minimum, far above the pull-up} 240 1845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 1800 0 0 {name=M13
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 530 1800 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 1800 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 1770 0 1 {name=l119 sig_type=std_logic lab=SUPPLY_GOOD}
C {devices/lab_pin.sym} 570 1830 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {lvt leaker, outweighs the pull-up when the bias has stopped} 490 1845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M14
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l121 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l123 sig_type=std_logic lab=SUPPLY_GOOD}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {holds the output low in power-down} 740 1845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1800 0 0 {name=M15
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 1800 0 0 {name=l125 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1070 1800 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 1770 0 1 {name=l127 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1070 1830 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {clears the gain stage in power-down, which saves its discharge at start} 990 1845 0 0 0.16 0.16 {}
T {fast fall} 240 2100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2220 0 0 {name=M20A
W=8
L=4
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2220 0 0 {name=l129 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 2220 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2190 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2250 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {holds the supply's recent level; 64 um2 in all, sized up until the falls at ss_cold, which start from 1.62 V, met 90 us} 240 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 2220 0 0 {name=M20B
W=8
L=4
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 2220 0 0 {name=l133 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 570 2220 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 2190 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 2250 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {second finger} 490 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2220 0 0 {name=M21
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2220 0 0 {name=l137 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 2220 0 1 {name=l138 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 2190 0 1 {name=l139 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 820 2250 0 1 {name=l140 sig_type=std_logic lab=hold}
T {charges hold up to VDD and never back} 740 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 2220 0 0 {name=M24
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 2220 0 0 {name=l141 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1070 2220 0 1 {name=l142 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1070 2190 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 2250 0 1 {name=l144 sig_type=std_logic lab=charge}
T {off in power-down, cuts the charge path} 990 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2220 0 0 {name=M22
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 2220 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 2220 0 1 {name=l146 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1320 2190 0 1 {name=l147 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1320 2250 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {lets hold follow a slow fall} 1240 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 2220 0 0 {name=M23
W=0.84
L=1
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1530 2220 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1570 2220 0 1 {name=l150 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1570 2190 0 1 {name=l151 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1570 2250 0 1 {name=l152 sig_type=std_logic lab=low}
T {raises low when VDD drops quickly by more than a threshold; widened with the hold capacitance for ss_cold} 1490 2265 0 0 0.16 0.16 {}
